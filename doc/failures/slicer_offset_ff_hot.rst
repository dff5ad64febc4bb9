Slicer offset at ff_hot
=======================

Every figure here is from the chain decks with the extracted core (hw_core
from ``build/gds/hw_core.gds``, the other blocks on their schematics), made
with ``signoff sim signoff/homingwake.toml BENCH --corner CORNER --at
amp_mv=3``, unless a bench_slicer run is named.

What was seen
-------------

Once the chain decks took their EMF from an AC run and carried a true 3 mV
at the tank (vtank_mv 2.93 mV), chain_offset_hi at ff_hot, with the mean
comparator's ENV-side device moved by +7.5 mV (+3 sigma), recovered 3 of
its 4 payload bits, with margin_mv = 2.0 mV (commit 23459e9). The same deck
with the old EMF, 3.48 mV at the tank, had recovered all 4. The nominal
chain on that commit gave these margins:

======== ========= ============== ========= ==========================
Corner   margin_mv idle_margin_mv ENV step  mean trips, rising/falling
======== ========= ============== ========= ==========================
tt       7.27      11.46          49.3 mV   11.45 / 5.01 mV
ss_cold  5.75      9.77           41.5 mV   not read
ff_hot   6.53      14.52          52.9 mV   14.32 / 7.28 mV
======== ========= ============== ========= ==========================

Against the margins of 11.9, 9.6 and 12.0 mV that the chain gave at 3.48 mV
(commit a886ae4), the true amplitude took 3.9 to 5.5 mV from the carrier
runs' margin, while the idle margin, which no carrier reaches, moved by
0.3 mV at tt (11.73 mV at 3.48 mV on commit e2f4b32).

Cause
-----

The waveforms of the failing run show the last payload half-bit, an
isolated 125 us carrier run after 250 us of silence. ENV - THR reaches only
22.5 mV in it, against the mean path's rising trip of 20.9 mV with the
offset moved. The mean path rose 113 us after the carrier began and fell
32 us later, at its falling trip of 14.0 mV. That pulse is shorter than the
three half-clock samples (46 us) that the decoder's filter needs at every
clock phase, and the last bit was lost.

The rising trip grows faster from tt to ff_hot than the ENV step. In
bench_slicer (commit 23459e9) X grew by 1.31 from tt to ff_hot and h by
1.04, while the chain's ENV step grew by 1.07. X is about 2 n U_T Ix/Itail
and U_T alone grows by 1.26 from 27 C to 105 C.

The distance table shows where the room was. At ff_hot the burst's margin
of 14.1 mV (commit c265767) is its idle margin, as the chain's 14.5 mV idle
margin above confirms, and its largest terms are the slicer's input pair
and loads (xm2, xm4) and the mirror xm9, the devices that move the offset.
The idle side had 8 mV more than the carrier runs at a true 3 mV, so the
rising trip could come down without a resize of the pair.

Fix
---

The gain and detector of hw_core are drawn, so the ENV step was left as it
is and the slicer's offset source was made smaller. XMX is now two
W=4 L=16 devices in series (XMX and XMX2). h, the delta of the peak path
and every other device are unchanged. bench_slicer (schematic, its fixed
100 nA bias) gives the following, before on commit 23459e9 (``signoff sim
signoff/homingwake.toml bench_slicer --corner tt,ss_cold,ff_hot``) and after
with the same command on commit 71a8c32:

======== ================ ================ ====================
Corner   X before, after  h before, after  rising trip, after
======== ================ ================ ====================
tt       8.43, 5.62 mV    7.27, 7.30 mV    9.27 mV (was 12.06)
ss_cold  6.98, 4.30 mV    6.57, 6.55 mV    7.57 mV (was 10.26)
ff_hot   11.06, 8.07 mV   7.55, 7.55 mV    11.85 mV (was 14.83)
======== ================ ================ ====================

A narrower device (W=1, L=16) lowered X less at ff_hot than at tt, and
stacks with a short device (L=16 over L=4, L=4 over L=16) moved it by
about 1 mV or less, so they were not used. An offset that follows the ENV step
instead of U_T would need a device that the slicer does not have. The
smaller X moves about 2.8 mV from the idle margin to the carrier runs'
margin at every corner, which brings the two close together at a true
3 mV. At ff_hot with the offset at -3 sigma the idle margin is the side
that pays, and it stays at 4.7 mV.

Result
------

The decks and cells of commit 0abf886 give the following, each run with
``signoff sim signoff/homingwake.toml BENCH --corner CORNER --at
amp_mv=A`` (extracted core). vtank_mv was 2.93 mV at 3 mV and 297.4 to
298.2 mV at 300 mV in every run.

================= ======== ====== ==== ========= ============== =========
Bench             Corner   amp_mv Bits margin_mv idle_margin_mv ENV step
================= ======== ====== ==== ========= ============== =========
chain             tt       3      8/8  9.92      8.82           49.3 mV
chain             ss_cold  3      8/8  8.26      7.24           41.5 mV
chain             ff_hot   3      8/8  9.81      11.24          52.9 mV
chain             tt       300    8/8  25.3      11.5           375 mV
chain             ss_cold  300    8/8  20.9      9.47           273 mV
chain             ff_hot   300    8/8  28.0      8.68           486 mV
chain_offset_hi   ff_hot   3      4/4  6.06      18.23          53.2 mV
chain_offset_lo   ff_hot   3      4/4  14.73     4.67           53.2 mV
================= ======== ====== ==== ========= ============== =========

chain_lead00, chain_lead01 and chain_lead11 recovered 4 of 4 bits at 3 and
300 mV at every corner, with margin_mv of 7.50 mV or more at 3 mV and
19.6 mV or more at 300 mV, and idle margins of 7.22 mV or more. The burst
with 20 mismatch samples at ss_cold (``--samples 20``, commit d586c30)
toggled correctly in all 20, with margin_mv from 3.13 to 13.0 mV and no
latch flip.

The ENV ripple at the end of the sync at ff_hot is 1.01 mV at 3 mV and
2.73 mV at 300 mV, and no chain run printed a latch flip. In chain_offset_hi
the window latch of hw_pre changed state at 2699.7 us with SET, RST and DONE
low (latch_flips = 1, doc/failures/latch_numerics.rst), at the frame's last
falling edge but one, and all 4 bits were still recovered. No row judges
that deck's latch. A 5 fF wire load on the middle node of the new stack
stalled the chain at ff_hot on a clock edge at 1258 us ("timestep too
small" on the first gain stage's input device), while the same run with no
load there or with 10 fF ran through. The node has no wire load, like NH1.
