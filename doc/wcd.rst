Worst-case distance
===================

The front end and slicer are centred by worst-case distance over the kit's
local mismatch. At a corner each figure is linearised over every device's
threshold shift, every poly resistor's body and head and every MIM area, each
in units of its own sigma from the kit's mismatch expressions. The signed
distance beta = (f0 - fb)/|g| and the geometric yield partition Phi(beta)
follow "Analog Design Centering and Sizing" (H. Graeb), sections 5.3 and
6.3.7 to 6.3.9, and the resize follows the gradient terms as in section 7.2.
The code is in wcd/ and its use is described in wcd/README.md.

Figures
-------

Both figures are margin_mv, the smallest overdrive of the slicer's inputs
beyond their trip points over every carrier run and gap that is judged. Each
comparator's trip (ENV - THR for the mean path, ENV - (P - Δ) for the peak
path) is the mean of its input difference at its own output edges in the
judged frame. A carrier run needs both comparators high, so the weaker path
counts, and a gap needs either one low, so the stronger path counts. The
burst also counts the distance from the highest ENV - THR in its idle
interval after RDY to the rising trip, so an offset that flips the slicer
with no carrier gives a negative margin. The bound is 0 mV. The first three
rows of the table predate the peak path, when the slicer had one
comparator, and take the overdrive of ENV - THR at each run's DOUT edge.
An analysis is one nominal run and one run per mismatch parameter at each
corner (302 at tt in the first three rows, 310 since the peak path was
built).

Resize
------

The first analysis of the burst margin put about 70 % of |g|^2 on the hw_ref
devices that set VB and VCM (the two PMOS sources of each leg and the PRE
boost bias chain) and 15 % on the slicer's second-stage mirror. A VB error
between the PRE boost leg and the listening leg becomes a step of ENV when PRE
ends, which eats into X. Every PG-gated PMOS in hw_ref was therefore moved
from 2/4 to 4/8 and the boost self-cascode from 0.42/8 to 0.84/16, each group
together so that every mirror still compares identical devices. Doubling the
slicer mirror and the boost sources was tried and reverted (see
doc/failures/reference_resize.rst). The slicer mirror was kept at 4/4
because its 1 pF on N9 slowed the DOUT edges, and the PB diode at 20/4
because a larger boost group kicked VB when PRE ended. Those two are now the
largest terms.

The runs behind the table:

.. list-table::
   :header-rows: 1

   * - Analysis
     - Circuit
     - Bench
   * - burst, before
     - commit 745e62a
     - burst deck of that commit (default tolerance, EMF factor 1.1)
   * - burst, after
     - commit 04deb3d
     - the same burst deck
   * - chain, after
     - commit cffb714
     - chain deck of that commit (reltol 3e-4, EMF factor 1.03, about 2.6 mV in steady carrier)
   * - burst, ss_cold and ff_hot
     - commit f014d4e (peak path, PRET, VB and VCM followers, schematic core)
     - burst deck of that commit (reltol 3e-4, trtol 1, EMF factor 1.031, about 3.0 mV at the tank in its transient and 3.08 mV by AC)
   * - burst, ss_cold and ff_hot, 3.9 pF holds
     - commit c265767 (hold capacitors at 3.9 pF, schematic core)
     - burst deck of that commit (as above, and chgtol 1e-16)
   * - burst at 2.45 mV, ss_cold, against Monte Carlo
     - commit c265767
     - the same burst deck at amp_mv = 2.45 (2.51 mV by AC)

The first three rows were made before the peak path and PRET were built, at
tt only. The burst analyses ran before the tolerance fix and the chain
analysis before the steady-carrier calibration, so those three were made
with the tank below the specified 3 mV (doc/failures/tank_numerics.rst).
Both rows of the before and after pair use the same deck, so they compare
like with like.

Every row was made with a fixed EMF factor, before the decks took their EMF
from an AC run (doc/failures/tank_numerics.rst), and before the slicer's
offset source was made two L=16 devices in series
(commit 3e43748, doc/failures/slicer_offset_ff_hot.rst). The burst rows of
commits f014d4e and c265767 carried about 3.0 mV at the tank, within 3 % of
the specified amplitude, but their slicer had the larger X, so their
distances describe that circuit. None of the rows has been rerun since.

The chain row's β is not a valid distance. Its nominal margin is an outlier
against almost every perturbed run, because the slicer's edge timing in the
chain jumped between nearly equal runs (doc/failures/slicer_edge_jitter.rst).
The margin has since been redefined (each comparator's trip is the mean of
its input difference over its own edges), so the row is kept as a record
only. An analysis of the redefined margin at chgtol=3e-15 (commit 1bfc605)
stopped at ss_cold in its 188th run with "timestep too small", and every
deck setting tried since stalled or flipped the window latch in at least
one run (doc/failures/latch_numerics.rst). Over the first 167 runs that were
read, the median change of the margin was 0.018 mV, but the chain margin
has no valid distance yet.

Corners
-------

The burst margin was analysed at ss_cold and ff_hot, 310 mismatch parameters
and 311 runs at each. The distance analysis runs the schematic of every
block, hw_core included, because it moves each device of the schematic.

On commit f014d4e (peak path, PRET, VB and VCM followers) ss_cold was the
worst corner with β = 3.08 (margin 9.13 mV, ‖g‖ = 2.97 mV), and ff_hot had
β = 5.17. On commit c265767, with the 3.9 pF holds and the burst deck at
chgtol=1e-16, ss_cold gives β = 3.28 (margin 8.90 mV, ‖g‖ = 2.71 mV) and
ff_hot β = 4.75. No run of either analysis printed a latch flip. The largest
terms at ss_cold are the slicer's PMOS mirror (xm10 and xm9, 50 % of ‖g‖²
together) and the reference mirror device xm4 (24 %), and at ff_hot the
slicer's input pair and loads. The smallest β meets the target of 3 without
a further resize, so none was made. Note that the margin is thin: one more
sigma's worth of mirror mismatch would take it below 3, and the 4/4 mirror
was kept small to keep the DOUT edges fast (see the comments of hw_slicer).

The first analysis at ff_hot on commit f014d4e gave β = 1.32, with about
twenty unrelated devices each moving the margin by 3 mV. Those runs had the
window latch of hw_pre change state on a time step, which is a numerical
fault of the deck and not of the circuit (doc/failures/latch_numerics.rst).
The table holds only runs made after the deck ran at trtol=1, and the rows of
commit c265767 also after the charge tolerance was tightened.

Start-up time
-------------

The distance of t_ready_us, enable to RDY plus the carrier's first valid
edge, against its bound of 150 us, was analysed at ss_cold, the corner with
the slowest timers (``python3 -m wcd run --bench benches/startup.spice
--figure t_ready_us --max 150 --corners ss_cold``, schematic of every block,
commit ef31caa, 357 mismatch parameters and 358 runs, carrier at a true
3 mV). The deck of that commit set the tank's gain and its operating-point
hold through sources that alter changes, so that it needed no reset, and ran
at chgtol=1e-16, because at the default charge tolerance one run stopped on
a collapsed time step. The deck in CI has gone back to its reset and the
default tolerance to keep CI within its CPU time
(doc/failures/latch_numerics.rst), so a rerun takes the deck of that commit.
On the schematic t_ready is 121.0 us (t_settle 80.0 us, t_first 41.0 us), ‖g‖ = 12.4 us and β = 2.35, so Φ(β) = 0.991. The printed digits
allow an error of 0.19 us in ‖g‖.

The largest terms are the bias that every block copies: hw_ref's NB diode
xm6 (-6.3 us per sigma, 26 % of ‖g‖²), the PG diode xm4 of the beta
multiplier (+5.6 us, 21 %) and the NB leg's source xm5 (-3.0 us, 6 %).
NB sets both timers of hw_pre, the detector's sinks and the slicer's
currents, so, read from the circuit rather than run term by term, a unit
current that is one sigma high shortens PRE and the capture and moves the
first edge. Next come the mean path's second-stage
mirror in hw_slicer (xm9 and xm10, 25 % together), which sets the rising
trip and so the first edge. The capture buffer's devices carry about 1 %
together, the PRE timer's sink 1.3 % and the capture timer's 0.15 %.

The 20 Monte Carlo samples at ss_cold (extracted core, whole run of commit
1637805) gave 18 of 20 within 150 us, against about 0.99 of each sample that
Φ(β) predicts. The linear model cannot see the sample that failed by its
captured threshold: t_settle waits for THR to come within 2 mV of its
settled value, so it jumps by tens of microseconds once the capture error
passes 2 mV, a kink that no gradient at the nominal point holds
(doc/failures/startup_mismatch.rst). The terms above name where a resize
would act first, the NB leg of hw_ref and the slicer's mirror; no resize has
been made for this figure yet.

The table below is written by ``make wcd-table`` from the committed result
files in wcd/results, and each row gives the command that made it.

.. include:: wcd_table.rst

Monte Carlo
-----------

The geometric yield Φ(β) was compared with Monte Carlo at ss_cold, the worst
corner, at an amplitude of 2.45 mV, where β is 1.19. ``make wcd-mc``
(MC_AMP=2.45, MC_SAMPLES=300) runs the distance analysis at that amplitude
and 300 mismatch samples of the same burst deck through ``signoff sim
--schematic``, then counts the samples whose margin meets the bound. The
report is wcd/results/mc/burst.margin_mv.ss_cold.amp2p45.txt, and both runs
were made on commit c265767.

.. list-table::
   :header-rows: 1

   * - Estimate
     - Result
   * - Monte Carlo, 300 samples
     - 289 meet the bound, Y = 0.963 ± 0.011 (standard error)
   * - Margin over the samples
     - mean 4.72 mV, standard deviation 2.45 mV, so a Gaussian fit gives
       Φ(1.92) = 0.973
   * - Distance analysis at 2.45 mV
     - β = 1.19 (margin 4.43 mV, ‖g‖ = 3.72 mV), Φ(β) = 0.884
   * - Margin along the worst-case direction
     - crosses 0 near 1.47 σ, so Φ(1.47) = 0.93

The standard error is under a third of the gap to 1, so the comparison is
resolved, and the distance analysis is pessimistic by 7 standard errors. No
run of either printed a latch flip, so the flips do not explain it. Much of
it comes from the margin's curvature. ``make wcd-direction`` moves every
parameter at once along -g/‖g‖ and runs the bench at each distance
(wcd/results/mc/burst.margin_mv.ss_cold.amp2p45.direction.txt). The margin
falls by 2.9 mV per sigma between -1 and +1 sigma, against the 3.72 mV of
the forward differences, and is still 0.84 mV at the linear worst-case
point. The margin is the least overdrive over several carrier runs and both
comparators, so it bends away from its tangent, and a one-sigma forward step
can overstate the slopes (central differences were not run). The slope along
the direction, 2.9 mV per sigma, is nearer the spread of the Monte Carlo
margins (2.45 mV) than ‖g‖ is. The rest of the gap, 0.93 against 0.963, is
about three standard errors, and the true worst-case point need not lie on
the tangent's direction, which was not searched. The distance table is
therefore a safe bound for this margin rather than an estimate of its yield.

An earlier comparison at 2.3 mV, on a deck at the default charge tolerance,
gave Y = 0.940 ± 0.014 against Φ(0.53) = 0.70, because two runs of its
distance analysis carried latch flips that added 4.4 and 2.1 mV to ‖g‖.
