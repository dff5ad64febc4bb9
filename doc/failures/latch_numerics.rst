Window latch flips on a time step
=================================

Every figure here is from the schematic, in runs of the burst deck made by
the distance analysis at ff_hot (``python3 -m wcd run --bench
benches/burst.spice --figure margin_mv --min 0 --corners ff_hot``, before the
fix below).

What was seen
-------------

The analysis gave ff_hot a distance of 1.32 with |g| = 11.2 mV. Its largest
terms were devices that cannot move the slicer's margin smoothly: the PRET
timer's capacitor moved by one sigma of area (1.3e-4 of its value), a gate
of the latch's set path, a reference resistor's head. About twenty such runs
gave 11.1 to 11.6 mV against the nominal 14.8 mV, with nothing in between.

Cause
-----

In each of those runs the window latch of hw_pre (FL, FLB) changed state at
the DOUT rise of the last carrier run, at 1537 us, within one time step of
160 ns, while SET and RST stayed at 0 V at every accepted time point. A static
NOR latch cannot change state with both inputs low, so the flip is numerical:
the solver took the step across the DOUT edge and found the latch's other
state. FAST then closed for the window's length, pulled THR towards ENV, and
the mean path's overdrive in that run fell by 8 mV. The same run with
``method=gear`` flipped as well, with ``chgtol=1e-16`` it flipped at another
DOUT edge (1260 us), and with a maximum step of 0.2 us or with ``trtol=1`` or
``trtol=3`` it did not flip. ``xmu=0.4`` stopped the flip but damped the tank
to 1.3 mV, so it was not used.

Fix
---

The burst deck, which the distance analysis and the Monte Carlo comparison
run hundreds of times, runs at ``trtol=1``. That setting also damps the tank
less (3.46 mV in steady carrier at tt against 3.01 mV with the chain's
settings, vtank_fine_mv of the tank_cal bench), so the burst's EMF factor is
1.031 in place of 1.19 and the tank still carries 3 mV. The chain decks keep
the default trtol, because it would double their run time in CI; their rows
are met at every corner, but a flip of this kind in one of them would show
as a shorter margin rather than a lost bit, and it is listed in
signoff/pending.

Still open
----------

trtol=1 did not remove the flip. In the distance analysis at ss_cold and
2.3 mV (``make wcd-mc``), two runs with one device moved by one sigma (a
gain-stage tail unit and the slicer's bias mirror) had the latch fall from
its set state at a DOUT edge with RST and SET at 0 V (at 657.8 us and
777.1 us, within one step of 15 ns, followed by trapezoidal ringing of
10 mV on both latch nodes). The window then ended hundreds of microseconds
early or restarted, THR followed ENV at a different rate, and the margin of
the burst's last carrier run moved by 2 to 4 mV. The same latch can
therefore flip in any deck that runs hw_pre, and a fix in the circuit or in
the solver settings has not been found yet.
