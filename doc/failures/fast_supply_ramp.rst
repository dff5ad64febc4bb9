Fast supply ramp with EN tied high
==================================

Every figure here is from the startup bench, ``signoff sim
signoff/homingwake.toml startup --at ramp=1 --at tramp=...``, with hw_core
extracted and the other blocks on their schematics. EN rides on VDD, and
t_ready_us is counted from the supply's final value.

What was seen
-------------

With the supply rising from 0 in 10 us, RDY rose 48 to 92 us after the ramp
but the receiver could not hear a 3 mV stream for about a millisecond. On
commit f760868 the 10 us ramp gave these figures.

======== ============ ============ ==========
Corner   thr_error_mv t_settle_us  t_ready_us
======== ============ ============ ==========
tt       +328         1634         1677
ss_cold  +325         2137         2185
ff_hot   +90          915          959
======== ============ ============ ==========

The ramp rows then in force ran a 100 us ramp only, which was met.

Cause
-----

The waveforms of the tt run show STRT at 0 V throughout. STRT holds VB,
VCM, VBI and VCI at VSS while the beta multiplier starts, but it was
precharged only while EN was low, and its 2 pF returned to VSS. With EN
tied high it started at 0 V and never clamped. VB overshot to 1.17 V as
the loop started, 1.15 V was still on it when ENC rose 12 us after the ramp,
and it came down to its listening value only 50 us later. PRE copied it onto
the coupling nodes, the followers charged their hold capacitors and ENV
reached 0.80 V. ENV came back within about a millisecond, but THR, captured
on the high ENV, relaxed through the FAST shunt, and PK and EA, tied
together on 20 pF, came down only through their 2.6 nA sinks.

A 100 us ramp starts the loop slowly enough that VB barely overshoots,
which is why the 100 us rows held.

Fix
---

The 2 pF of STRT now returns to VDD. A supply ramp with EN already high
carries STRT up with it, as the 50 fF on KICK does for the injector, and
one NB unit discharges it once the loop runs. With a steady supply the
capacitor sees no change, so the enable case, the power-down current and
the reference's start-up from EN are unchanged.

The peak of VB above its final value during the start, read from the
waveforms of each run on commit 4cd8b78, was at most 27 mV for every ramp
of 10 to 250 us at tt, ss_cold and ff_hot. t_ready_us on the same commit:

======== ====== ====== ====== ====== ==========
Corner   10 us  30 us  50 us  100 us 250 us
======== ====== ====== ====== ====== ==========
tt       97.6   93.5   94.3   92.9   86.8
ss_cold  126.6  125.7  123.0  124.9  119.8
ff_hot   82.4   77.3   79.8   77.7   not ready
======== ====== ====== ====== ====== ==========

At ff_hot the 250 us ramp rises at 7.9 mV/us, which the supply-slope
detector of hw_pre no longer follows. ENC rose 133 us into the ramp and THR
was captured 195 mV off. The same run with the earlier hw_ref gave ENC at
the same instant, so this is the slope detector's limit, listed as
slow-supply-ramp, and not the clamp's. VB peaked 15 mV above its final value
in that run too.
