Window latch left between its states
====================================

What was seen
-------------

With the start-up sequence that captures THR through a buffer (commit
82abba6), the supply bench at tt drew 25.7 uA while listening instead of
about 7.5 uA (``signoff sim signoff/homingwake.toml supply --corner tt``,
hw_core extracted, the other blocks schematic). The waveforms of the same
deck, rerun with the ``.spiceinit`` that signoff writes, showed FL and FLB of
the window latch both at 0.863 V from the end of the FAST window onwards, so
the latch's NOR gates and the FAST gate drew crowbar current.

Cause
-----

The window ends when TF, discharged while FL is high, falls through the
threshold of the inverter that makes DONE. TF falls by about 1 mV/us, so
DONE and RST rise slowly. As soon as RST starts to pull FL down, the weak
pfet on FL starts to recharge TF, which takes DONE and RST back down. That
loop settled with RST partly on and FL halfway down, and when RST went away
the two NOR gates were left at their common switching point. ngspice has no
noise to move a latch off that point. Which way the race ends depends on the
slopes, so the earlier sequence, whose PRE was longer, had not shown it.

Fix
---

DONE now comes from a Schmitt trigger (long devices, feedback devices
0.42/4). It switches fully once TF crosses its lower threshold and holds
until TF has been recharged past the upper one, so RST is a full pulse that
outlasts the latch's flip. The rerun of the same supply deck at tt gave
7.48 uA listening and 0.78 nA in power-down, with FL low and FLB high after
the window. The window ends about 90 us later than with the inverter
(bench_pre window_us 1204 us at tt, 1059 us at ss_cold, 1248 us at ff_hot,
commit 3085224, schematic).

The chain at tt and 3 mV then counted two latch changes that no SET, RST or
end of the window explained (latch_flips = 2, margin 7.75 mV, commit
3085224). In latch.dat the latch set at 2753.9 us and reset at 3949.1 us,
each inside one time step of about 0.3 us with no SET, RST or DONE point
written. The Schmitt trigger's pulse ended as soon as TF was recharged past
its upper threshold, which the 0.42/8 pfet did in about 0.3 us, and the new
NOR that gates ARMED had lowered the TI at which ARMED falls, so the SET
after a DOUT rise was shorter too. TF is now recharged through three 0.42/16
pfets in series, and ARMED's pfet is 0.84/4. A hand run of the same chain
deck at tt, 3 mV, with both changes gave latch_flips = 0, margin 12.27 mV
and 8 bits (schematic, extracted core).

