PRET coupling into the holds
============================

Every figure here is from the extracted core (hw_core from its layout, the
other blocks on their schematics) in the startup bench at ss_cold, unless it
says schematic.

What was seen
-------------

With the hold capacitors at 3.9 pF, t_ready_us rose from 146.98 to 151.05 at
ss_cold against the limit of 150. At PRET's fall, S0, S1 and S2 dropped by
1.7 mV within 0.5 us and pulled ENV 1.35 mV further from its listening
value, so ENV came back within 2 mV only at 109.2 us, 10 us after PRET. With
the 2 pF holds the same step was 3.1 mV. The schematic showed no step at
all (t_settle_us = 97.8 with the 3.9 pF holds).

Cause
-----

The extracted netlist of that startup run had 6.0, 6.2 and 5.9 fF from PRET
to the three taps and 6.7 fF from PRET to ENV. A charge of 6 fF times 1.62 V
on 3.9 pF is 2.5 mV, which is the size of the step seen. The router of
``layout/core.py`` dropped every pin of a block in met3 in the order of its
height, 0.8 um apart, so the drop of PRET ran beside the drops of the taps
and ENV down to the channel. Moving it away removed most of the coupling
(below), which points to those drops.

Fix
---

The switching nets (PRE, PRET, EN and the clamp gate PDN) now drop after the
other nets of each block, 4 um apart from them. The extracted netlist of
``signoff run signoff/core.toml`` on commit 6e1a6af has 1.1 to 1.5 fF from
PRET to each tap and 1.7 fF to ENV. A scratch extraction with a gap of 8 um
gave the same figures, so the rest is in the switch rows themselves.
The step at PRET is gone, t_settle falls at PRET at every corner, and
t_ready_us is 145.08 at ss_cold, 107.93 at tt and 91.17 at ff_hot
(``signoff sim signoff/homingwake.toml startup --corner ss_cold,tt,ff_hot``,
commit 50e36e0).
