hw_core layout
==============

hw_core is the drawn part of homingwake: the two gain stages of hw_gain and
the envelope detector of hw_det, with no change to either schematic. The
layout is written by ``layout/core.py``, a gdstk script of placed rectangles
and a few helper functions, into ``build/gds/hw_core.gds``. The cell is
713 µm × 136 µm and holds 327 kit devices, which the LVS merges into the
85 devices of the schematic.

.. image:: layout_core.png

Floorplan
---------

The blocks stand in columns from left to right, in the order of the signal,
above a routing channel.

====== ==============================================================
Column Contents
====== ==============================================================
1      stage 1 (input pair, tail) in a VSS ring, with the T0 follower
       well above it
2      load array of RL1P and RL1N
3      coupling capacitors CC1P and CC1N
4      bias array of RB1P and RB1N
5      stage 2 with the T1 precharge switches, and the T1 follower well
6 to 8 load array, coupling capacitors and bias array of stage 2
9      T2 follower well, and a VSS ring around the sinks, the T2 and
       summing precharge switches, the power-down clamps and their
       inverter
10     summing resistors RS0, RS1 and RS2
11     hold capacitors CH0 and CH1
12     filter capacitor CF, with the hold capacitor CH2 above it
====== ==============================================================

Each follower pair sits beside the node that it senses rather than in the
detector. Its source carries a 3.9 pF hold capacitor, so the long wire is put
on the source, and the coupling nodes T1 and T2 stay short.

Every block brings its nets out to its right on met2. Each net then drops in
met3, in a column of drops of its own beside the block, to a met2 track of
that net in the channel under the blocks. PRE, PRET, EN and the clamp gate
drop last, 4 µm apart from the other drops, so that their edges stay off the
holds and ENV. The channel has 10 tracks at a 2 µm pitch, and nets whose
extents do not overlap share a track. There is no
other routing, so you can read any connection off the picture.

Ports
-----

Every port is labelled on its channel track in met2 (69/5).

====== =========================================================
Port   Connects
====== =========================================================
VDD    loads, follower drains, n-well rings, inverter pfet
VSS    guard rings, tails, sinks, clamps, resistor dummies,
       bottom plates of CH0 to CH2 and CF
EN     clamp inverter
INP    stage 1 and T0 follower gates
INN    stage 1 and T0 follower gates
NB     tail and sink gates
VB     bias resistors and the T1 and T2 precharge switches
PRE    gates of the coupling-node precharge switches
PRET   gates of the summing-resistor shorts, held through PRET
T1P    CC1P top plate, RB1P, stage 2 and T1 follower gates
T1N    CC1N top plate, RB1N, stage 2 and T1 follower gates
T2P    CC2P top plate, RB2P, T2 follower gates
T2N    CC2N top plate, RB2N, T2 follower gates
ENV    summing resistors, CF top plate, precharge shorts, ENV clamp
====== =========================================================

Matching
--------

Each input device (40/1) is four fingers of 10/1 in two rows that share the
stage's common source. The first row is AABB and the second BBAA, so both
devices have the same centroid. Each row ends in a dummy finger whose gate,
drain and source are all on the common source, and the LVS drops it.

Each tail is twenty separate 4/2 fingers in two rows of ten with source and
VSS alternating, and a dummy on VSS at both ends of a row. A p-tap strip
crosses the stage between the two tail rows, because Magic's LU.2 wants every
n-diffusion within 15 µm of a p-tap and the middle of a 29 µm row is too far
from the ring.

Each follower pair is one row of four L = 1 µm fingers (dummy, P, N, dummy)
with the VDD drain in the middle and the common source at both sides. The row
has its own p-well in deep n-well. A p-tap ring on the common source ties the
well to the source, so that the body follows it, and an n-well ring with an
n-tap on VDD closes the deep n-well. The p-tap ring lies within 1 µm of the
row, because Magic only joins a well's pieces across gaps under about 1.1 µm
and would otherwise extract the row's body as a separate net.

Every resistor is a chain of straight units of one length, joined in series
by met2 jumpers that alternate between the top and the bottom heads, so that
both ends of a chain come out at the bottom. Each array has a dummy strip at
both ends with both heads on VSS.

========= ======== ========== ===== ==================
Resistor  Layer    Width (µm) Units Unit length (µm)
========= ======== ========== ===== ==================
RL1, RL2  high_po  1          28    65.855, PNNP
RB1, RB2  xhigh_po 0.35       10    68, PNNP
RS0, RS1  xhigh_po 0.35       12    67.75, alternating
RS2       xhigh_po 0.35       4     67.75
========= ======== ========== ===== ==================

Each capacitor is an array of equal MIM units on one met3 bottom plate, with
the top plates joined by narrow met4 straps.

========= ========== =============
Capacitor Array      Unit (µm)
========= ========== =============
CC        2 × 2      16 × 16
CH        2 × 2      22 × 22
CF        3 × 3      21 × 21
========= ========== =============

How you run it
--------------

=========================================== ===============================================
Command                                     What it does
=========================================== ===============================================
``make layout``                             writes ``build/gds/hw_core.gds``
``signoff extract signoff/core.toml``       runs the LVS in seconds and writes
                                            ``build/extracted/hw_core.spice``
``signoff run signoff/core.toml``           DRC (the kit's KLayout deck and Magic's full
                                            rules), LVS, extraction of capacitance, the
                                            core_step bench at tt, ss_cold and ff_hot, and
                                            the planted layout fault
``make layout-png``                         redraws ``doc/layout_core.png``
=========================================== ===============================================

The GDS is built and never committed, so you must run ``make layout`` before
either signoff command.

To change a device, edit the table of sizes at the top of ``layout/core.py``
and run ``make layout``. A resistor's unit length is its l divided by its
number of units, and the number of units must be even. A capacitor's unit is
its side divided by its split. Keep the plate order of the schematic: the
first node of each MIM is its top plate (met4), the second its bottom plate
(met3).

The core_step bench (``benches/core_step.spice``) places the extracted core
between the bench tank and hw_ref, hw_slicer and hw_pre, wired as in hw_rx.
EN rises at 10 µs through 2 kΩ, the carrier starts at 400 µs, and
env_step_mv is the mean of ENV from 760 µs to 860 µs less its mean from
300 µs to 395 µs. The bench also prints the peak tank voltage of that window
(vtank_mv) and the idle ENV. One corner takes about 25 s on one thread, and
the LVS and both DRC decks take about 10 s together.

Results
-------

These figures come from the extracted core, with capacitance only, in
``signoff run signoff/core.toml`` in the whole run of commit 5bb9b79.

========= =========== =========== ============
Corner    env_step_mv vtank_mv    Row (min 40)
========= =========== =========== ============
tt        50.7        3.01        met
ss_cold   42.0        2.96        met
ff_hot    55.4        3.01        met
========= =========== =========== ============

The extracted netlist holds 30 fF to 40 fF from each of T1P, T1N, T2P and T2N
to VSS, and each coupling capacitor forms a divider with it. The coupling
node therefore sits on the capacitor's top plate, whose parasitic is the
smaller, and the stage output on the bottom plate. With the plates the other
way round the step at ss_cold was 41.4 mV.

Magic also extracts wiring capacitance between the two plates of every MIM
array, about 0.4 fF per µm of unit edge. That adds about 100 fF across each
coupling capacitor, and it grows when you split a capacitor into more units.
ENV has about 400 fF of wiring capacitance to VSS in all, beside the 8 pF of
CF.

Planted fault
-------------

``tests/faults/layout_follower_well.patch`` routes the p-tap ring of every
follower well to VSS instead of its common source, as if the well had been
left on ground. The LVS of hw_core must fail on the followers' bodies, and
``signoff run`` checks that it does.

Known limitations
-----------------

The LVS compares the layout with ``cells/hw_core.spice``, ``hw_gain.spice``
and ``hw_det.spice``, and these must hold no estimated wire loads (the Cw
capacitors), because a layout has no ideal elements to match them. Wire
resistance is not extracted, and antenna rules are not run.
