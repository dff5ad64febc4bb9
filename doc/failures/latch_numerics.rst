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

Time tolerance
--------------

The burst deck, which the distance analysis and the Monte Carlo comparison
run hundreds of times, runs at ``trtol=1``. That setting also shortens its
steps, which keeps the tank within 3 % of its AC amplitude at a 0.5 us
maximum step (doc/failures/tank_numerics.rst). The chain decks keep
the default trtol, because it would double their run time in CI; their rows
are met at every corner, but a flip of this kind in one of them would show
as a shorter margin rather than a lost bit, and it was listed in
signoff/pending.

Charge tolerance
----------------

trtol=1 did not remove the flip. In the distance analysis at ss_cold and
2.3 mV, two runs with one device moved by one sigma (a gain-stage tail unit
and the slicer's bias device) had the latch fall from its set state at a
DOUT edge with RST and SET at 0 V, at 657.8 us and 777.1 us, and that
analysis gave those devices 4.4 and 2.1 mV of the margin's gradient.

The burst deck was rerun at that corner and amplitude on the schematic of
commit 636a33a, with FL, FLB, SET, RST, DONE and RSTB saved, for the nominal
run and the runs of the 15 largest terms. At the flips the accepted solution
held FL and FLB both near mid-rail after a 40 ns step, and then rang in the
trapezoidal way. Every latch node carries about 7 fF, so a full swing is
about 1e-14 C, which is the default charge tolerance. The step control
therefore never saw the latch, and the solver was free to take the latch's
other state in a long step. Even the end of the window in the nominal run
came 0.1 us before RST rose.

With ``chgtol=1e-15`` no run of the sixteen flipped inside the burst, the
window ended on RST in most of them, and the margins became smooth (the
slicer's bias device moved the margin by 0.007 mV in place of 4.4 mV). The
same setting in the chain deck at ss_cold, tt and ff_hot changed the margin
by less than 0.07 mV and cost about 15 % more run time. ``chgtol=1e-16``
behaved the same in the burst deck but stalled the chain deck at tt with
"timestep too small" on the tank's source branch at 3.32 ms.

The first distance analysis with ``chgtol=1e-15`` (311 runs at ss_cold and
2.3 mV, ``make wcd-mc`` on commit 60ecd0f) still had two runs whose latch
flipped, a summing resistor's head and one gain tail unit, and each moved the
margin by 2.2 mV. The burst deck now prints latch_flips, the number of
changes of the latch with no SET, RST or end of the window within 1 us, and
both runs printed 1. Rerun at ``chgtol=1e-16`` both printed 0, with margins
within 0.02 mV of the nominal run. A maximum step of 0.1 us also removed
both flips, but moved every margin by 0.13 mV and cost more run time.

Fix
---

The burst deck runs at ``chgtol=1e-16``. The chain body first ran at
``chgtol=1e-15`` for a while, but the distance analysis of the chain margin
at ss_cold stopped in its eighth run (the reference device xm5 moved by one
sigma) with "timestep too small" on the tank's source branch at 633 us. The
same run passed at the default tolerance, at ``chgtol=3e-15``, with
``method=gear`` and with ``gmin=1e-14``, so the stall is as fragile as the
flip. The whole run of commit 657166b, with the chain body at the default
tolerance, then had the latch set with no SET at 2998.8 us in the main chain
at ff_hot and 3 mV, which cost 2.2 mV of margin. That run's deck at
``chgtol=3e-15`` gave no flip and 12.0 mV, and every chain deck of the
configuration at every corner and amplitude ran at ``chgtol=3e-15`` with no
stall and no flip (``signoff sim signoff/homingwake.toml chain chain_lead00
chain_lead01 chain_lead11 chain_second chain_recover chain_offset_hi
chain_offset_lo``, 33 runs on the extracted core). The chain body now runs
at ``chgtol=3e-15``, and the chain margin has not been analysed at it. Every
chain and burst run prints latch_flips, and the rows latch_chain and latch_burst
hold it at 0 in every chain run and every burst sample at ss_cold. The latch
itself is unchanged, because a static NOR latch with both inputs low holds
its state. Loading FL and FLB with 100 fF each also stopped the flips inside
the burst, but left the end of the window early, so it was not used.

The chain margin's analysis at chgtol=3e-15
-------------------------------------------

The chain margin was analysed at ss_cold and ff_hot on commit 1bfc605
(``python3 -m wcd run --bench benches/chain.spice --figure margin_mv --min 0
--corners ss_cold,ff_hot``). At ss_cold it stopped in run 188 of 311, the
slicer's PRET switch xmp2 moved by one sigma, with "timestep too small" on
the tank's source branch at 3608.16 us, the instant at which VALID and BIT
of the logic began their 10 ns ramps. Over the first 167 runs that were
read, the median change of the margin was 0.018 mV, and four runs moved it by
0.7 to 2.0 mV with no latch flip, so the margin itself looked smooth.

That run was then repeated with single changes to the deck, all on the
schematic at ss_cold.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - logic outputs ramped in 100 ns or 1 us
     - the same stall at the same instant
   * - logic outputs loaded with 1 kohm and 20 fF
     - no stall, margin 10.48 mV against 10.47 mV nominal; a new analysis
       with this deck stopped after 11 runs, in the run of the reference
       device xm7b, at 1975.43 us, the end of a falling clock edge, on a
       body node of the gain stage
   * - as above, with the pulse clock replaced by a tanh clock of 20 ns edges
     - both stalled runs passed, but the xmp2 run had FL rise from 0 to
       1.56 V in one 18 ns step at 1741.48 us with SET, RST and DONE at 0 V,
       and its margin fell to 7.09 mV
   * - as above, at chgtol=1e-15
     - the nominal, xm7b and xmp2 runs passed with no flip (10.50, 10.56 and
       10.50 mV)
   * - as above, at chgtol=1e-16
     - the xmp2 run stalled again at the start of VALID's edge

The whole run of commit 699604c, whose chain decks had the loaded outputs,
the tanh clock and chgtol=1e-15, stalled in two chain runs (chain_lead01 at
ss_cold and 300 mV, on a body node of the core, and chain_offset_hi at
ff_hot, on the tank's source branch), so the chain decks were returned to
the settings above, which every whole run has passed. At every setting
tried, some runs of the chain deck stalled at a breakpoint or let the latch
flip (one in 188 and one in 12 runs of the two analyses, and two chain runs
of the whole run), and an analysis of 622 runs stops at the first of them.
Two ways are left open. The latch can be given enough charge for the
default tolerance to hold it, which needs a new check of
the window's end (100 fF on FL and FLB ended it early, above). The logic's
outputs can be recorded as events, without analog ramps, which leaves the
clock's edges.

The startup deck
----------------

Once the startup deck's first run, which carries no carrier, was allowed
steps of up to 5 us to save CPU time, the distance analysis of t_ready at
ss_cold (schematic, commit f496a6f) stopped in its 54th run (hw_ref's xmkc
moved by +1 sigma) on "timestep too small" at 78.09 us, near PRET's fall, on
the tank's source branch. Rerun alone from the same deck, the run stopped
at the same instant; with the cap at 0.5, 2, 3 or 4 us, or at 5 us with
chgtol=1e-16, it passed, with t_settle 80.12, 80.04, 79.69, 78.98 and 80.00
us. The analysis was rerun from its start with the deck at chgtol=1e-16,
as the burst deck runs, and passed all 358 runs (commit ef31caa). On the
extracted core, though, the startup deck at chgtol=1e-16 took 150 s of CPU
at ss_cold (beside one other run), against 41 s for the deck at the default
tolerance run alone, and in the CI run of that deck the startup samples
took over two minutes each, so that run was stopped and the deck went back
to the default tolerance. CI's runs are fixed-seed and passed at the
default.
The analysis also needed the deck without its reset (see the distance
package's notes), which the deck of commit ef31caa had and the deck in CI
no longer has (signoff/pending, wcd-chain), so wcd/runs.txt holds no
startup line, and a rerun takes the deck of that commit.

The end of the window
---------------------

After RC timers took over PRE and the capture (doc/failures/hot_capture.rst),
the chain at tt and 3 mV (extracted core, chgtol=3e-15), on the cells of
commit 904ff42 without the window timer's wire loads on FU1 and FU2, had
the latch fall at 1203.09 us, at the end of the window that PRE opens, with
RST at 0 V while DONE had only begun to rise (0.04 V). DONE would have reset
it about 4 us later, so the frame was recovered with the same margin, but
latch_chain counts the fall. The fall came within one 41 ns step. With
chgtol=1e-15 the window ended on RST, but three chain runs stalled on
"timestep too small" (tt and ff_hot at 300 mV at 3.196 ms, tt at 1.5 mV at
2.860 ms), so the chain body stays at 3e-15. With 1 fF of estimated wiring
on FU1 and FU2, as commit 904ff42 has, no chain run at 3e-15 counted a
flip (``signoff sim signoff/homingwake.toml chain``), but a rerun
of the tt deck with more nodes saved had the latch fall again at
1203.37 us. The flip is therefore still possible in the chain decks, and it
is listed in signoff/pending.
