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

Moving time between PRE and PRET trades one sample for another, because THR
is always captured in the shorted state, whose level differs from the
listening level by a mismatch of about the size of the 2 mV settling band.
Matching the sinks' ratio to the summing weights would remove the followers'
share of that difference but not the sinks' own, because in the shorted
state only their total counts.

THR is now captured from ENV in its listening state, through a buffer:

- PRE drives both of hw_core's precharge pins, so the summing shorts open
  with the coupling nodes' shorts. PRET then runs about 25 us more at
  ss_cold (a capture timer of 1.6 pF) while ENV settles in its listening
  state, and RDY rises when PRET ends.
- A unity-gain buffer of ENV in hw_slicer (regular-Vt pfet pair 2 x 40/8 a
  side with cascodes, nfet mirror 2 x 8/16, tail of 8 NB units) drives THR
  through a 0.42/1 switch while PRET is high. XMP, which tied THR to ENV, is
  gone, so THR's 25 pF never loads the detector. That alone lets ENV reach
  its level about 30 us sooner at ss_cold, because the followers no longer
  charge THR.
- The buffer's offset has a sigma of 0.5 mV from the kit's matching
  constants. Its systematic offset, from the mirror's drain voltages, was
  +1.4 mV at ss_cold, +0.8 mV at tt and +0.2 mV at ff_hot; the output side
  of the mirror is 2.5 % wider, which moves it by about -1.2 mV.
- The PRE timer now starts when VB rises, so NB's overshoot at the
  reference's start no longer shortens PRE.

Runs
----

Every figure below is from ``signoff sim signoff/homingwake.toml startup``
with hw_core extracted and the other blocks on their schematics. The ss_cold
column and the samples are from ``--corner ss_cold --samples 20`` on commit
857b69b, and the tt and ff_hot columns from ``--corner tt,ff_hot
--samples 0`` on the same commit. thr_error_mv is THR at RDY's rise less
its settled value.

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold
     - tt
     - ff_hot
   * - enable, t_settle + t_first
     - 81.3 + 44.7 = 126.0 us
     - 56.8 + 39.5 = 96.3 us
     - 41.4 + 40.4 = 81.7 us
   * - enable, thr_error_mv
     - +0.12
     - -0.70
     - -0.71
   * - supply ramp with EN high, from VDD's final value
     - 80.3 + 45.4 = 125.7 us
     - 52.0 + 41.1 = 93.1 us
     - 35.0 + 42.8 = 77.9 us
   * - supply ramp, thr_error_mv
     - +0.47
     - +0.09
     - +0.61

Over the 20 samples at ss_cold, 19 are ready within 150 us (ready_ok mean
0.95, the row's limit, so the row holds with no sample to spare). t_ready
spans 103.6 to 193.4 us and thr_error_mv -1.68 to +2.34 mV (sigma
0.93 mV). The two slowest samples are the two whose THR started more than
2 mV high: sample 6 (+2.34 mV, t_settle 137.9 us, t_first 55.5 us, t_ready
193.4 us) and sample 18 (+2.12 mV, t_settle 104.8 us, t_ready 149.8 us).
THR then has to relax into the 2 mV band through the FAST shunt, 375 us per
time constant at ss_cold, and the higher THR also delays the first edge.
Every other sample settled by 87.6 us, and the slowest first edge of those
was 52.8 us. The spread of THR's start (sigma 0.93 mV) is about twice the
buffer's own offset (0.5 mV from the kit's matching constants).
Sample 6 was rerun from its own deck and ``.spiceinit`` with a ``wrdata``
added. When PRE fell at 55.7 us, ENV stood 1.7 mV above its final listening
level (273.60 mV), rose to 2.4 mV above it by 65 us, and was still 1.1 mV
above it when PRET fell at 80.2 us, falling with a time constant of about
20 us. The buffer's own offset in that sample is +0.9 mV (BO - ENV at
8 ms), and THR kept 275.95 mV, 2.35 mV above its final value. A longer
capture, or a smaller lift of ENV when the shorts open, would take most of
that; at ss_cold the nominal t_ready leaves 24 us for it.

The run on commit 82abba6, before the window latch's reset was changed
(doc/failures/window_reset.rst), gave the same 19 of 20 and the same two
slow samples (194.7 and 149.8 us).

At a true 3 mV
--------------

The runs above carried about 3.47 mV at the tank. Once the startup deck took
its EMF from an AC run of the tank (a true 3.00 mV), the whole run of commit
0c15af6 gave 18 of 20 samples at ss_cold within 150 us (ready_ok mean 0.90,
against at least 0.95), so the row is listed in signoff/pending. The two
misses:

- Sample 6 captured THR 2.30 mV high, as before: ENV was still falling from
  the lift of the shorts' opening when PRET fell, and the buffer adds its own
  offset of about +0.9 mV. t_settle 134 us, t_ready 177.8 us.
- Sample 7 settled at 92 us but took 69 us from the carrier to its first
  DOUT edge (t_ready 161 us).

The CI run of commit 1637805, whose startup deck lets its carrier-free run
step up to 5 us, gave the same two misses (sample 6: THR +2.32 mV, t_ready
176.3 us; sample 7: t_first 69.0 us, t_ready 161.0 us), and its next slowest
sample was ready at 149.3 us.

Third attempt: PRE shorter, capture longer
------------------------------------------

The PRE timer's capacitor went from 33 x 33 to 28 x 28 (2.2 to 1.6 pF) and
the capture timer's from 28 x 28 to 33 x 33, so that ENV settles longer
under the capture. Every figure is from the startup bench with the two
capacitors changed on commit a1b29f1, extracted core: ``--corner ss_cold
--samples 20`` and ``--corner tt,ff_hot --samples 0``. It was not kept.

.. list-table::
   :header-rows: 1

   * - Case
     - ss_cold
     - tt
     - ff_hot
   * - enable, t_settle + t_first
     - 79.3 + 42.8 = 122.1 us
     - 60.1 + 36.9 = 97.0 us
     - 121.6 + 37.4 = 159.1 us
   * - enable, thr_error_mv
     - -0.62
     - -1.95
     - -2.68
   * - supply ramp, t_ready
     - 122.5 us
     - 91.7 us
     - 75.9 us

At ss_cold 19 of 20 samples were ready within 150 us (t_ready 93.9 to
155.3 us). Sample 6 now captured THR +1.07 mV high and was ready at
118.5 us. Sample 7 missed at 155.3 us (t_settle 88.7 us, t_first 66.6 us),
and the next slowest were samples 11 (145.2 us, THR -2.03 mV), 14
(144.3 us) and 4 (141.2 us). On nominal devices at ff_hot, though, the
enable case missed ready_time at 159.1 us.

Both were rerun from their own decks and ``.spiceinit`` with a ``wrdata``
added.

- ff_hot: VB reached 90 % of its value at 13.7 us, PRE fell at 24.3 us and
  PRET at 40.7 us. When PRET fell, ENV was 1.28 mV below its final value and
  still rising slowly (1.09 mV below at 51 us, 0.60 mV at 81 us), and THR
  stood 2.72 mV below, the buffer's offset at ff_hot adding about -1.4 mV.
  THR then relaxes through the FAST shunt, and t_settle waited for it. The
  shorter PRE left ENV's slow tail larger at the end of the capture.
- ss_cold, sample 7: VB at 90 % at 21.4 us, PRE fell at 53.1 us and PRET at
  88.8 us, with ENV and THR both within 0.7 mV of their final values. Its
  mean path tripped at ENV - THR = 11.2 mV against 6.5 mV on nominal
  devices, and ENV - THR rose to 10.3 mV in the first 60 us of carrier
  against 13.5 mV: a trip about 4.7 mV high and an ENV step about 0.76 of
  nominal, which together cost about 24 us.

Where this leaves the sequence
------------------------------

All three attempts moved time between the two timers, and each traded one
case for another: at ss_cold a longer capture serves the samples whose ENV
is still moving, while at ff_hot ENV's slow tail needs PRE as built. The
timers are one NB unit into a MIM capacitor, so their lengths scale
together over the corners and no split serves both. Beside that, the time
to the first edge spreads from 23 to 67 us over the samples (the tank's
51 us time constant against each sample's trip and gain), while the nominal
leaves about 25 us at ss_cold. Meeting the row needs a circuit change that
shortens the sequence at ss_cold without shortening PRE at ff_hot, such as
ending the capture once ENV has stopped moving rather than after a fixed
time, or a reference that is up sooner than 21 us after enable at ss_cold.
Neither is built yet, and a change to the sequence is reviewed against the
specification and the plan before it is.

The worst-case distance of t_ready at ss_cold (doc/wcd.rst, schematic,
commit ef31caa) is 2.35, and it names a third way: 53 % of ‖g‖² lies on
hw_ref's NB leg and the beta multiplier's PG diode (xm6, xm4, xm5), whose
unit current sets both timers, the detector's sinks and the slicer's
currents, and 25 % on the slicer's second-stage mirror (xm9, xm10), which
sets the first edge. The capture buffer carries about 1 %. A larger NB leg
(more units of the same 4/8 source and 4/2 diode in parallel) would halve
the leg's own terms for about 0.3 uA more listening current; it is not
built or run yet.

Outcome
-------

The timers that doc/failures/hot_capture.rst describes, and the buffer's
cascoded mirror, brought the samples to 19 of 20 within 150 us at ss_cold
(commit 904ff42), which meets the row. Sample 6 captured THR 1.70 mV high
and was ready at 142.5 us. Sample 7 still misses, at 155.2 us, because its
first edge comes 67.5 us after the carrier, and the next slowest sample was
ready at 142.5 us.
