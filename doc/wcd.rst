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

Both figures are margin_mv, the smallest peak overdrive of ENV - THR beyond
the slicer's own trip point, taken at each run's DOUT edge, over every
carrier run that is judged. The burst also counts the distance from the
highest ENV - THR in its idle interval after RDY to the rising trip, so an
offset that flips the slicer with no carrier gives a negative margin. The
bound is 0 mV. Each analysis is 303 ngspice runs of the bench at tt, one per
parameter and one nominal.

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

The chain margin was not analysed on the circuit before the resize. Two
attempts stopped on "timestep too small" in single perturbed runs (see
doc/failures/tank_numerics.rst), and with the fix in place one chain
analysis takes about an hour of the machine's 8 cores, so only the resized
circuit was run. The burst analyses ran before the tolerance fix and the chain
analysis before the steady-carrier calibration, so all three were made with
the tank below the specified 3 mV (doc/failures/tank_numerics.rst). Both rows of a pair use the same
deck, so before and after compare like with like.

The chain row's β is not a valid distance. Its nominal margin is an outlier
against almost every perturbed run, because the slicer's edge timing in the
chain jumps between nearly equal runs (doc/failures/slicer_edge_jitter.rst).
It is kept as a record only.

The table below is written by ``make wcd-table`` from the committed result
files in wcd/results/before and wcd/results/after, and each row gives the
command that made it.

.. include:: wcd_table.rst

The geometric yield has not yet been compared with Monte Carlo, and the
analysis has not yet been run at ss_cold and ff_hot. Both stand in
signoff/pending.
