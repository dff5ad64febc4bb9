Threshold captured low at 105 C
===============================

Every figure here is from the startup bench with hw_core extracted and the
other blocks on their schematics, ``signoff sim signoff/homingwake.toml
startup --corner CORNER --at vdd=... --at temp=...``, unless a DC run of the
capture buffer or a run with forced phases is named. thr_error_mv is THR at
RDY's rise less its settled value.

What was seen
-------------

At 105 C and 1.62 V an enable from power-down captured THR several
millivolts low, and THR then needed hundreds of microseconds in the FAST
shunt to enter the 2 mV band (commit f760868).

======================= ============ =========== ==========
Devices, 1.62 V, 105 C  thr_error_mv t_settle_us t_ready_us
======================= ============ =========== ==========
tt                      -4.91        324.8       363.9
ss, passives high       -6.67        534.4       577.3
ff, passives low        -3.11        141.7       181.1
======================= ============ =========== ==========

ff_hot itself (1.98 V) met the row at 81.6 us. The regular corners include
no hot corner at the low supply, and the crossings sweep had run only the
block benches there.

Cause
-----

The waveforms of the tt and ss runs were read. With tt devices, VB reached
90 % of its value 15 us after EN, PRE fell 22 us later, and PRET 7 us after
PRE. With ss devices PRE lasted 22 us after VB and the capture 15 us, against
36 and 25 us at ss_cold. Both timers were one reference unit discharging a
MIM capacitor from VDD to an inverter's trip, so their length went as
C (VDD - Vtrip) R_ref / UT. At 105 C they ran about 1.6 times shorter than
at -40 C.

ENV does not settle faster at 105 C. The shorted node settles with
C n UT / I, in which UT cancels, and after PRE's release the coupling nodes
recover from the switches' kick through their 5 Mohm resistors. A run with
PRE forced high for 150 us and PRET held on showed that ENV needs about
30 us of PRE after VB rises and 20 to 25 us after the release to come within
0.5 mV of its listening value, at ss_cold, tt, ff_hot and the three hot
crossings at 1.62 V alike. At PRET's fall ENV was still 1.9 mV low with tt
devices and 3.1 mV low with ss devices, and rising.

The capture buffer added its own offset. A DC run of hw_slicer with ENV
from a source gave a systematic offset of +0.26 mV at ss_cold, -0.66 mV at
tt and -1.43 to -1.51 mV at 105 C. Its NMOS mirror had the diode's drain at
VGS (0.52 to 0.60 V) and the output's at ENV (0.28 to 0.45 V), and the
output side, 2.5 % wider, cancelled the resulting +1.4 mV at ss_cold but
added to the -0.25 mV left at 105 C. With ENV still rising, THR also lagged
the buffer by 0.5 to 1.7 mV when the switch opened.

Fix
---

- Both timers of hw_pre discharge their capacitors from VDD through
  res_xhigh_po (about 13.1 Mohm for PRE and 14.3 Mohm for the capture) instead of a
  reference unit. Their length is R C times the log of the inverter's trip
  ratio, which holds over temperature and supply and follows the process
  like the settling that it waits for. An nfet switch gated by VB sits below
  each resistor, so PRE still starts when VB rises and nothing conducts in
  power-down. The pull-ups that hold the timers at VDD are L=1.
- The buffer's mirror devices are equal again, and each side has a low-Vt
  8/1 cascode with its gate on the diode node, so both mirror drains sit at
  BD less one low-Vt VGS (0.11 V at ss_cold, 0.15 V at ff_hot). Its
  systematic offset in the same DC run is 0.02 to 0.09 mV at nine crossings.

A fresh review of the change, given only the specification and the plan,
found that the timers' pull-ups, then L=0.15, leaked enough at ff and 105 C
to park a timer node near its inverter's trip. With ff devices, high
passives, 1.98 V and 105 C and the pull-up's threshold moved by -3 sigma,
PRET never fell. At L=1 the same case held both nodes within 1.2 mV of VSS.
The second FAST window of bench_pre at ff_hot lasted 0.02 us with the
hw_pre of commit f760868 and with the L=0.15 pull-ups, and lasts 1243 us on
commit 904ff42, as at the other corners. Its waveforms were not read, so the
leak is only the likely cause.

Attempts
--------

The first RC timers had the VB-gated nfet above the resistor. It then
followed VB, so the discharge was a constant 17 nA, RDY rose 255 us after EN
at tt and never at ff_hot. With the switch below the resistor and 17 and
15 Mohm, THR came within 0.13 mV at every corner, but t_ready at ss_cold
grew to 143 us. Both resistors shortened by 0.77 (13.1 and 11.9 Mohm) gave
123.0 us at ss_cold and 19 of 20 mismatch samples within 150 us. With the
review's L=1 pull-ups THR started 1.0 to 1.5 mV high with ff devices,
because the leak no longer stretched the capture there, and only 18 of 20
samples were ready in time. Sample 6 captured THR 2.11 mV high and was ready
at 154.7 us. The capture resistor was then lengthened by a fifth.

Runs
----

The figures below are from commit 904ff42. PRE lasts 36.9 us after VB rises
at ss_cold, 27.0 us at tt and 20.1 us at ff_hot, and the capture 30.3, 23.1
and 17.5 us. With tt devices at 105 C and 1.62 V they are 26.2 and 22.8 us.

====================== ===================== ===================
Corner                 enable, t_ready (THR) 100 us ramp
====================== ===================== ===================
tt                     107.5 us (-0.01 mV)   101.4 us (+0.33 mV)
ss_cold                127.4 us (-0.26 mV)   127.0 us (+0.04 mV)
ff_hot                 93.8 us (+0.66 mV)    86.2 us (+1.00 mV)
tt, 1.62 V, 105 C      108.0 us (+0.23 mV)
tt, 1.98 V, 105 C      108.8 us (+0.33 mV)
ss, 1.62 V, 105 C      126.1 us (-0.19 mV)
ss, 1.98 V, 105 C      128.9 us (-0.13 mV)
ff, 1.62 V, 105 C      93.5 us (+0.64 mV)
====================== ===================== ===================

The 10 us ramp gave 108.1, 129.3 and 92.0 us at tt, ss_cold and ff_hot,
and the 30 us ramp 127.9 us at ss_cold. Over the 20 mismatch samples at
ss_cold, 19 were ready within 150 us. thr_error_mv ran from -1.76 to
+1.70 mV. The miss is sample 7, which settled at 87.7 us and took 67.5 us to
its first edge (155.2 us), the sample whose high trip and low ENV gain
doc/failures/startup_mismatch.rst describes. Sample 6, which missed before
with THR 2.3 mV high, captured it 1.70 mV high and was ready at 142.5 us.
Read with the shorter capture, its ENV rose 2.3 mV above its final value
about 10 us after PRE's release and was still 0.9 mV above it at PRET's
fall, and its buffer offset was +0.75 mV. The 20 burst samples at ss_cold all toggled correctly, the least
margin 2.05 mV.

At -40 C, with tt devices at 1.62 and 1.98 V the enable gave 107.8 and
107.5 us, with ss devices at 1.98 V 129.2 us, and with ff devices at 1.62
and 1.98 V 89.8 and 88.9 us, THR within 0.26 mV in each. Against the
passives (``signoff sim sweeps/crossings.toml startup``), ss devices at
-40 C and 1.62 V with low passives gave 87.2 us, ff devices at 105 C and
1.98 V with high passives 134.6 us, and ff devices at 105 C and 1.62 V with
low passives 93.5 us. Before the startup deck skipped the plain Newton
start, its operating point at the first of these had ENV at 121 kV.

At ff the capture ends on the tail of the release's kick, so THR starts up
to 1.0 mV high there (after a 100 us ramp at ff_hot), the least margin of
these runs against the 2 mV band.
