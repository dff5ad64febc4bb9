ENV ripple at ff_hot
====================

The ripple is read in the chain at the end of the sync carrier. The figures of
the two filter attempts are from the schematic (transistors, estimated wire
loads).

At ff_hot the follower sinks carry 1.45 times their tt current, so the hold
capacitors droop faster between half-cycles. With the 4 pF filter ENV rippled
by 4.2 mV peak-to-peak at 3 mV and 9.3 mV at 300 mV, against the 3 mV budget
and hysteresis of 4 to 7 mV. The filter capacitor is now 8 pF (about 10 us
with the 1.2 Mohm network), which gives 2.4 mV at 3 mV and 5.3 mV at 300 mV.
The 300 mV figure is still above the budget, and it is listed.

On the extracted core the chain gives 2.19 mV at 3 mV and 4.63 mV at
300 mV (signoff run on commit 73d71e7). The ripple is set by the hold
capacitors. Each follower's sink discharges its 2 pF hold by I·T/C, about
0.1 V at tt and 0.15 V at ff_hot in the 4 us between half-cycles, because
the sinks were sized for the envelope's fall and the holds for area. The
plan's rule for the hold (C at least I·4 us/10 mV) asks for about 20 pF at
the same sink current. The summing filter then takes the 250 kHz sawtooth
down by about ωτ = 15. At 300 mV every tap recharges fully on each
half-cycle, so the whole sawtooth reaches ENV, while at 3 mV the taps
follow only their peaks. Meeting 3 mV at 300 mV needs the filter at about
13 pF or the three holds at about 3.3 pF each (about 5 or 4 pF more MIM on the drawn
core), or lower sinks, which slow ENV's fall in the carrier-off half-bits
that the 300 mV rows depend on. The larger holds were tried next.

Larger holds
------------

The three holds XCH0, XCH1 and XCH2 were raised from w=l=31 to w=l=44, which
doubles their MIM area to about 3.9 pF at tt and 3.45 pF with the low cap of
ff_hot. The sinks were left as they were, so the droop between half-cycles
halves, to about 85 mV at ff_hot, and the sawtooth at ENV should halve with
it. In the layout each hold is still a 2 × 2 array, now of 22 µm units. CH0
and CH1 share a column and CH2 stands on CF, so the core grows to
705 µm × 138 µm and not to the height of three holds. No other device was
changed, and ``signoff run signoff/core.toml`` passes (DRC, LVS, the planted
fault, and core_step at 50.9 mV at tt, 42.2 mV at ss_cold and 55.6 mV at
ff_hot).

Every figure below is from the extracted core (hw_core from
``build/gds/hw_core.gds``, the other blocks on their schematics), made with
``signoff sim signoff/homingwake.toml BENCH --corner CORNER``, with
``--at amp_mv=A`` for the chain benches. The 2 pF column was run on commit
636a33a and the 3.9 pF column on the same commit with the larger holds.

========================= ======= ========== =========== ===========
Figure                    Corner  Amplitude  2 pF holds  3.9 pF holds
========================= ======= ========== =========== ===========
chain ripple_mv           ff_hot  300 mV     4.63        2.55
chain bits_ok             ff_hot  300 mV     8           8
chain margin_mv           ff_hot  300 mV     27.4        27.0
chain shortest_run_us     ff_hot  300 mV     86.3        88.1
chain ripple_mv           ff_hot  3 mV       2.19        1.25
chain bits_ok             ff_hot  3 mV       8           8
chain margin_mv           ff_hot  3 mV       8.6         12.0
chain shortest_run_us     ff_hot  3 mV       69.7        71.7
chain bits_ok             ss_cold 300 mV                 8
chain margin_mv           ss_cold 300 mV                 19.2
chain shortest_run_us     ss_cold 300 mV                 59.8
chain_recover bits_ok     ss_cold 3 mV                   4
chain_recover margin_mv   ss_cold 3 mV                   11.2
startup t_ready_us        ss_cold            146.98      151.05
startup t_ready_us        ff_hot                         98.58
========================= ======= ========== =========== ===========

The ripple row is met at both amplitudes, with the ripple at 300 mV down to
0.55 of its value with the 2 pF holds. Fitted to these two runs, the part
that does not scale with the holds is about 0.5 mV.

Start-up at ss_cold
-------------------

The ready_time row is missed at ss_cold by 1.05 µs. Of the 4.07 µs lost,
3.15 µs is in t_settle (106.07 µs to 109.22 µs) and 0.92 µs in the first
DOUT edge after the carrier starts (40.91 µs to 41.83 µs).

The first transient of the startup deck, as signoff wrote it for ss_cold,
was rerun on both extracted cores with the taps saved. PRET falls at
98.7 µs in both, since hw_pre sets it. Until then the precharge shorts tie
the three taps and ENV together, and the followers charge them from VSS
through a slow tail that the larger holds lengthen. ENV is 2.52 mV below
its listening value at 80 µs and 1.42 mV below it at 98 µs, just before
PRET falls, against 1.73 mV and 1.04 mV with the 2 pF holds. The release of
the shorts then pulls ENV down to 2.77 mV below its listening value at
101.1 µs (2.56 mV with the 2 pF holds), and ENV comes back within 2 mV at
109.22 µs rather than 106.07 µs. THR, VB and the peak path are within 2 mV
before then, so ENV alone sets t_settle. The holds that halve the ripple
therefore cost about 4 µs of a ready_time that had 3 µs to spare at
ss_cold.

The drop of the taps at the release was not in the schematic. The same
deck with the schematic core (3.9 pF holds) showed no step at PRET's fall
and gave t_settle = 97.8 us. The step came from the layout, where PRET
coupled about 6 fF into each tap and ENV (doc/failures/pret_coupling.rst).
With the drops of PRET moved apart, ``signoff sim signoff/homingwake.toml
startup --corner ss_cold,tt,ff_hot`` on the extracted core of commit
50e36e0 gave t_ready_us = 145.08 at ss_cold, 107.93 at tt and 91.17 at
ff_hot, so ready_time is met with the 3.9 pF holds.

