Start-up time under mismatch
============================

Every figure here is from the startup bench at ss_cold, with hw_core
extracted from its layout and the other blocks on their schematics. The
samples are the 20 fixed-seed mismatch samples of ``signoff sim
signoff/homingwake.toml startup --corner ss_cold --samples 20``. Waveforms
were read for the nominal run and samples 2, 6 and 11, rerun from the same
netlist, seed and ``.spiceinit`` with a ``write`` added.

What was seen
-------------

On nominal devices t_ready is 145.1 us (t_settle 98.9 us, t_first 46.2 us)
against the limit of 150 us, which is judged on nominal devices only. Over
the 20 samples of commit c265767 it ranges from 125 to 287 us, and 9 of the
20 are above 150 us. Two of them settle late (t_settle 169 and 235 us for
samples 11 and 6), and the other seven settle by 108 us and take up to
57 us from the carrier to the first DOUT edge.

Cause of the late first edges
-----------------------------

The first edge waits for the tank, whose envelope rises with a time constant
of about 51 us (Q = 20 at 125 kHz). ENV − THR stays near zero for the first
15 us of carrier and then rises at about 0.4 mV/us. The first rising trip of
the mean path is X + h, about 10 mV. In sample 2 ENV − THR was 12.35 mV at
the first edge against 10.10 mV on nominal devices, and ENV rose at
0.34 mV/us against 0.42 mV/us. The higher trip costs about 6.6 us and the
slower rise about 5.3 us, which account for its 11 us (t_first 57.1 us).
Each millivolt of slicer offset or THR error therefore costs about 2.5 us.
The other late first edges were not read.

Cause of the late settles
-------------------------

PRET ties THR to ENV while the summing shorts of hw_det hold S0, S1 and S2
on ENV. In that state the three followers share their sink current
(125 nA at tt) in parallel, so ENV sits at a level set by their current
weights (0.4, 0.4 and 0.2). Once the shorts open, ENV is the weighted sum of the
three taps (0.2, 0.2 and 0.6 through the summing resistors), and each tap
sits where its own sink sets it. Follower and sink mismatch move the two
levels apart. This split into follower and sink terms is worked out from
the circuit and was not simulated term by term, but sample 11 shows the
offset itself (below). THR keeps the level that it had at PRET's fall and then
follows ENV through the FAST shunt with a time constant of 400 to 450 us
at ss_cold, so an error above 2 mV at PRET's fall costs more than 100 us.

In sample 6 two effects added. ENV was 1.0 mV above its listening value at
the end of PRE, and the release of PRE kicked it up by about 2 mV more. VB
rose 2.2 mV and T2P − T2N stepped by −4.1 mV (−2.8 mV on nominal devices),
and both decayed in about 10 us. PRET fell 9 us after PRE, while ENV was
still 3 mV high, and THR kept +2.8 mV.

Attempts
--------

Neither attempt was kept. Both changed only the two timer capacitors of
hw_pre, so the drawn core was unchanged. The second attempt's 20 samples
ran on commit 1bfc605 with the capacitors changed (the circuit is that of
c265767), and the first attempt was run only for the nominal devices and
samples 2 and 6.

.. list-table::
   :header-rows: 1

   * - Timers (PRE, PRET)
     - Nominal t_ready
     - Samples above 150 us
     - Slowest sample
   * - 7.0 pF, 0.5 pF (as built)
     - 145.1 us
     - 9 of 20
     - 286.5 us (sample 6)
   * - 4.6 pF, 3.2 pF
     - 146.7 us
     - samples 2, 6 and nominal run only
     - 163.1 us of the three (sample 2)
   * - 6.2 pF, 1.27 pF
     - 142.3 us
     - 7 of 20
     - 356.5 us (sample 11)

The first attempt ended PRE at about 55 us and let PRET run about 50 us, so
that the kick of PRE's release would decay while THR was still tied. In
sample 6 it did (t_ready 154.4 us), but ENV then spent 50 us in the shorted
state and was still moving when PRET fell. The second attempt split the
time more evenly (PRE falls at about 79 us, PRET about 20 us later). The
kick then decayed inside PRET at every sample read, and tt and ff_hot gave
t_ready of 105.0 and 89.1 us (against 107.9 and 91.2 us), but three samples
settled later than before: 11 (309 us), 13 (233 us) and 3 (150 us).

Sample 11 was read with both timer settings. With the second, ENV held
within 0.1 mV of a level 3.2 mV below its listening value for the whole of
PRET, and THR kept −3.2 mV, which took until 309 us to come within 2 mV. As
built, the kick of PRE's release had lifted ENV to 2.2 mV below its
listening value when PRET fell, so THR kept −2.2 mV and settled at 169 us.

Fix
---

No fix has been found. Moving time between PRE and PRET trades one sample
for another, because THR is always captured in the shorted state, whose
level differs from the listening level by a mismatch of about the size of
the 2 mV settling band. Matching the sinks' ratio to the summing weights
would remove the followers' share of that difference but not the sinks'
own, because in the shorted state only their total counts. A fix has to
capture THR with hw_det in its listening state, or make the threshold's
acquisition after PRET faster than the FAST shunt, and either changes the
receiver's start-up sequence, which then needs its own design review.
