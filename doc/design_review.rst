Design review
=============

The plan was reviewed before design began, by reading and hand calculation
against the plan's numbers and the kit's model files. The table keeps each
failing case that was found, how severe it was, how the plan or the design
answers it, and the test or run that now covers it. A second set of cases
came from a later reading of the plan and the specification; those follow
the first eight, with what simulation has shown of each so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 3 mV the ENV step is only 14 to 26 mV when the follower body sits
       on VSS, the three taps are weighted equally and a 2 Mohm bias
       resistor loads the second stage. Against 10 mV of hysteresis and
       3 mV of offset, 11 to 16 % of seeds fail at ss_cold.
     - breaks sens_3mv and mismatch_burst
     - T2 carries 3/5 of the sum, the followers peak-hold on 2 pF, their
       bodies sit on their sources, Rb is 5 Mohm and each stage runs near
       gain 12 with its load counted. Hysteresis is 5.5 mV and the pair
       sigma is budgeted at 1.3 mV.
     - chain prints env_step_mv and margin_mv at every corner; burst
       margin_mv; the worst-case-distance table on both margins
   * - 2
     - With no carrier THR equals ENV, so the slicer state at PRE release is
       its offset against h/2, and about 10 % of seeds flip DOUT before any
       carrier.
     - breaks mismatch_burst
     - a built-in offset X of about 8 mV from a reference current keeps THR
       above ENV at idle
     - burst keeps 0.5 ms of idle after RDY, and any edge there sets
       toggles_ok to 0
   * - 3
     - THR starts at the idle level and rises with tau_t, so the first
       falling edge comes late, and at 300 mV THR is far short at the
       payload start.
     - breaks mismatch_burst, ready_time, overload_300mv
     - offset X lets the first fall come at once; FAST shunts R_t to
       tau_t/4 for about 1 ms at enable and at the first DOUT rise after
       about 1 ms of silence
     - chain at 300 mV starts from an idle THR; startup requires later
       edges to follow the stream
   * - 4
     - A run-length decoder split at 6 clocks cannot hold the 30 to 70 us
       edge shifts that the tank's ring-up and ring-down cause at 300 mV.
     - breaks overload_300mv
     - the decoder times intervals between like edges (8.2, 12.3 and
       16.4 clocks, split at 10 and 14), which cancels a constant duty
       distortion; DIN is sampled on both clock edges so that a 55 us run
       is kept while a glitch under 30.5 us is dropped
     - decoder testbench with duty distortion to +-70 us on 16 clock
       phases; chain prints run_error_us
   * - 5
     - PRE ends before VB has charged the four coupling nodes.
     - breaks ready_time
     - PRE switches in a reference leg boost; PRE lasts about 70 us at tt,
       after VB has been released from its start-up clamp
     - startup prints t_settle_us from VB, ENV and THR within 2 mV
   * - 6
     - PRE ties THR to ENV through the summing resistors, so C_t settles in
       60 to 110 us.
     - breaks ready_time
     - PRE also shorts the summing resistors, and VB and VCM come from
       matched legs
     - startup t_settle_us
   * - 7
     - A sliding 16-bit compare wakes on wrong identifiers, for example on
       the preamble itself.
     - breaks logic_wake
     - the frame is preamble, sync and payload, and the correlator compares
       exactly 16 payload bits after a sync, once
     - not built yet: the correlator and the wake bench stand in
       signoff/pending
   * - 8
     - ENV ripple equal to the hysteresis makes DOUT glitch for 1 to 2 us at
       each crossing at 300 mV.
     - threatens overload_300mv
     - ripple at most 3 mV peak-to-peak (1.9 to 3.6 mV measured in the front
       end bench), and the decoder drops runs shorter than 30.5 us
     - chain run_error_us; decoder testbench with glitches
   * - 9
     - At 300 mV the sync's carrier-off gap drains THR below the payload's
       dips, so the first bits are lost.
     - breaks overload_300mv
     - the sync is sent as 375 us off followed by 375 us on, so THR
       recovers before the payload
     - chain at 300 mV; the frame definition in benches/frame.py. The
       four leading bit pairs are run in the decoder testbench only; a
       chain run with each leading pair is pending
   * - 10
     - A 20-clock sync rule finds a second sync inside the payload for half
       of all identifiers, and the first bit is not determined.
     - breaks logic_wake
     - the bit polarity is defined (1 is off then on), the sync is found
       only on a falling interval of 6 or 7 half-bits, which valid data
       never has, and the first bits are placed by their time from the
       sync's edges (row 18 adds a condition on the sync's rise)
     - decoder testbench with all four leading bit pairs
   * - 11
     - FAST opens once per enable, so a frame after another tag's frame and
       a long idle gets no fast acquisition.
     - breaks sens_3mv and overload_300mv at ss_cold
     - FAST re-arms after DOUT has been low for about 1 ms (an idle timer
       in hw_pre); gaps inside a frame stay below 0.5 ms
     - bench_pre shows a second window after 1.2 ms of silence and none
       after 0.6 ms; a chain case with an earlier frame is pending
   * - 12
     - At ff_hot and 3 mV the margin of ENV over the threshold's average
       falls below X - h/2 plus offset before the sync carrier ends, so
       DOUT falls early.
     - threatens sens_3mv at ff_hot
     - tau_t is 1 ms, so DOUT holds through a 500 us carrier run with
       half the step times exp(-T/tau_t) above X + h/2 (the same case also
       broke the 3 mV chain at tt with tau_t = 0.5 ms)
     - chain at 3 mV at every corner; the run with the slicer offset at
       plus and minus 3 sigma is pending
   * - 13
     - The startup bench compared THR with its value at 300 us and called a
       threshold settled that was still 7 mV off.
     - hides a ready_time miss
     - settled values are taken 8 ms after enable (more than 5 tau_t after
       PRE at every corner), and a second run starts the carrier at
       t_settle
     - startup bench

The changes made to the plan since (doc/plan_changes.rst) were reviewed
again in the same way, by reading and hand calculation against the
specification, the locked limits and the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ss_cold the reference current is 0.70 times and the MIM 1.1 times
       its tt value, so the 70 us PRE grows to about 111 us and enable to
       the first edge reaches about 144 us before any comparator delay.
     - threatens ready_time at ss_cold
     - open: PRE is to be sized for ss_cold, with the detector sinks and
       the threshold path boosted during PRE
     - startup bench at every corner; signoff/pending while missed
   * - 15
     - Once THR has adapted, an isolated 125 us carrier half-bit reaches
       only 0.42 of the step above THR, which has to cover X + h + 3 sigma
       + ripple, and X and h grow by 1.26 at ff_hot. A step model of the
       pattern 0000 1111 loses edges below about 70 mV of step.
     - threatens sens_3mv at ff_hot
     - open: the window rule is restated against the adapted threshold;
       the ENV step at ff_hot is 55 mV in the chain run
     - chain at ff_hot (payload 0xB4); chain runs with other patterns are
       pending
   * - 16
     - At 300 mV and ss_cold the second stage's clip level is 0.78 times
       its tt value, so off half-bits shrink to about 39 us, which the
       three-sample filter keeps only about half of the time.
     - threatens overload_300mv at ss_cold
     - open: a two-sample filter or a shorter T1 hold
     - chain at 300 mV at every corner
   * - 17
     - The hold rule C_hold >= I_sink 4 us/10 mV allows about 5 nA on 2 pF,
       and hand integration gives 7.2 mV of ENV ripple at ff_hot, above h.
     - threatens sens_3mv at ff_hot
     - open: hold capacitors sized from the rule for their real sinks
     - bench_front prints ripple_mv; ripple at ff_hot is pending
   * - 18
     - An idle gap of about 0.45 to 0.8 ms between frames makes a
       falling-to-falling interval of 6 or 7 half-bits at the next
       preamble, which the decoder takes for the sync.
     - threatens logic_wake on repeated frames
     - the sync is accepted only when the rising edge inside it comes 4
       half-bits after the rising edge before it, and every sync restarts
       the decoding
     - decoder testbench groups with gaps of 0.4 to 0.9 ms

The first circuit's netlists and the waveforms of its last whole sign-off
run were then read, and a fresh reviewer checked the revised plan against
them. Rows 19 to 27 are those findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - At 300 mV ENV falls in a slow straight line through a carrier-off
       half-bit and THR, the mean, sits 90 mV below its top, so DOUT is low
       for about 25 us and the decoder drops the run.
     - breaks overload_300mv at every corner
     - peak path in hw_slicer: DOUT also needs ENV above PK - delta, with PK
       the held peak of a follower copy of ENV
     - chain at 300 mV at every corner, shortest_run_us; the three leading
       pair rows at 300 mV
   * - 20
     - At ff_hot with no carrier THR rests 10.3 mV below ENV, because the
       power-down clamps' gate sits at 0.11 V and the clamps leak into
       40 Mohm.
     - breaks ready_time at ff_hot, threatens idle false toggles
     - clamp gates from a local inverter of EN, clamps on THR, ENV and PK at
       L = 1
     - idle_margin_mv in the chain and burst at every corner; startup at
       ff_hot
   * - 21
     - The startup bench's second run lasts 2 ms, so a slow t_settle leaves
       no room for the stream edges and the row reads no value.
     - hides the real ready_time figure
     - the second run lasts until 1.3 ms after t_settle
     - startup bench
   * - 22
     - At ss_cold ENV and THR leave PRE 3.5 mV low, because the PRE boost leg
       holds VB off its listening value, and THR then settles only at 323 us.
     - breaks ready_time at ss_cold
     - VB and VCM from source followers with no boost; PRET keeps THR and PK
       tied after PRE
     - startup bench at every corner
   * - 23
     - Tails copied with m share one mismatch draw, so Monte Carlo and the
       distance analysis see one unit's mismatch on the whole tail.
     - distorts mismatch_burst and the distance table
     - every tail is separate instances
     - burst samples, distance table
   * - 24
     - The chain margin read ENV - THR at each DOUT edge, which jumps by
       millivolts between nearly equal runs, so its distance is no distance.
     - no valid distance on the main figure
     - each comparator's trip is the mean of its input difference over its
       own edges in the judged frame, and each run is judged by the AND of
       both paths
     - distance table of the chain margin (listed: its analysis stops on a
       stall of the chain deck)
   * - 25
     - At ff_hot ENV leaves PRE 7 mV high, and with THR's 25 pF on the
       summing network it is still 4 mV high 19 us later; PK could only
       droop from there.
     - breaks ready_time at ff_hot
     - ENV leaves PRE within 1 mV at every corner (no boost), and PK is tied
       to EA during PRET
     - startup bench at every corner
   * - 26
     - The clamp explains only a quarter of THR's rest offset at ff_hot.
     - breaks ready_time at ff_hot
     - as row 20; the rest offset is now 0.13 mV
     - startup at ff_hot, idle_margin_mv
   * - 27
     - After a 300 mV frame PK and THR sit far above the idle ENV, and FAST
       opens only at a DOUT rise that PK blocks, so a 3 mV frame 1 ms later
       gets no bits.
     - breaks a weak frame after a strong one
     - while the idle timer is armed, PK is tied to EA and FAST keeps THR at
       tau_t/4
     - chain_recover row (3 mV frame 2.5 ms after a 300 mV frame)

The revision that answered rows 19 to 27 (VB and VCM followers, PRE then
PRET, the peak path, PK tied and FAST held while armed) was reviewed again in
the same way, by one fresh reviewer with a behavioural model and single-device
runs of the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - A 3 mV frame that follows a 300 mV frame after a short gap meets THR
       still far above the idle ENV, because THR only relaxes at tau_t/4 once
       the idle timer is armed. The review's model loses the sync for gaps up
       to about 0.8 ms at ss_cold and 0.1 ms at tt.
     - threatens a weak frame after a strong one
     - open: a reset of THR and PK at the re-arm without sharing charge with
       ENV; the recovery time that holds is stated instead
     - chain_recover (2.5 ms gap) at every corner; a gap sweep is listed
   * - 29
     - The plan named no port for PTIE, and PTIE cannot share PRET, which
       holds DOUT low.
     - would make the receiver deaf after its first silence
     - PTIE is a port of hw_pre and hw_slicer
     - every chain row after a silence (chain_second, chain_recover)
   * - 30
     - ready_time at ss_cold has about 13 us of margin, and the PRE timer's
       NB unit moves it by about 5 % per sigma.
     - threatens ready_time on silicon
     - answered by the capture of row 33 and the RC timers of row 42; no
       split of the reference-current timers served both ss_cold and
       ff_hot (doc/failures/startup_mismatch.rst)
     - startup bench at every corner, ready_mismatch (19 of 20 samples at
       ss_cold, commit 904ff42)

A later review compared the benches' tank amplitude with an AC analysis of
the tank and the receiver. Rows 31 and 32 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Every chain deck's 3 mV frame carried 3.47 to 3.48 mV at the tank.
       Its EMF factor of 1.19 came from a steady-carrier transient at a
       0.5 us step, where the trapezoidal rule detunes the tank and loses
       11 to 15 % of its amplitude, while the chain's own steps are
       shorter. AC gives |V(INP - INN)/EMF| = 19.9 at 125 kHz. At a true
       3 mV the chain's margins fell by about 4.5 mV, and chain_offset_hi
       at ff_hot recovered 3 of its 4 bits.
     - overstates sens_3mv, wake_tt and every chain row by 1.3 dB
     - every deck that carries the tank takes its EMF from an AC run at
       its own corner, with the receiver listening, and caps its time step;
       the slicer's offset source was made smaller, which re-centres the
       rising trip at the true amplitude
       (doc/failures/slicer_offset_ff_hot.rst)
     - vtank_chain, vtank_burst, vtank_startup, vtank_wake and vtank_core
       rows (within 3 % of amp_mv); every chain row rerun at the true
       amplitude
   * - 32
     - A steady carrier through the tank at a 0.5 us step carries 2.54 mV
       where AC and a 0.05 us step carry 2.99 mV, so an EMF from AC alone
       would put about 2.5 mV into core_step and drop its ENV step at
       ss_cold below 40 mV.
     - breaks core_step if only the EMF changes
     - core_step runs at a 0.25 us maximum step, which carries the tank
       within 2.4 % of AC at every corner
     - vtank_core row and core_step at every corner

The chain's runs on mismatch and on a supply ramp, and a reading of the
power-down state against the plan, gave rows 33 to 36.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - Enable to ready is 145.1 us at ss_cold on nominal devices, and 9 of
       20 mismatch samples there take 125 to 287 us. THR is captured while
       the summing shorts hold ENV at a level that follower and sink
       mismatch move by a few mV from its listening level, and FAST then
       settles it with 400 to 450 us per time constant.
     - breaks ready_time on silicon
     - THR is captured from ENV in its listening state: the summing shorts
       open with PRE, and a unity-gain buffer of ENV drives THR until PRET
       ends about 25 us later at ss_cold (doc/failures/startup_mismatch.rst)
     - ready_mismatch (19 of 20 samples at ss_cold, commit 904ff42),
       ready_time
   * - 34
     - FAST, PTIE and ARMED sit at VDD in power-down, because PRE clears the
       idle timer while EN is low.
     - harmless while the nodes are clamped and NB is off, but not the
       planned power-down state
     - ARMED is NOR(TI, ENCB), PTIE is ENC and (PRET or ARMED), and the
       window latch is reset by ENCB, so all three are low in power-down
     - supply (pd_current) and startup benches
   * - 35
     - Tying THR's 25 pF to ENV with the summing shorts open puts it on the
       1.2 Mohm network, 40 us at tt and 59 us at ss_cold, which costs 20
       to 35 us at ss_cold.
     - breaks ready_time at ss_cold
     - THR is never tied to ENV; the buffer drives it through a 0.42/1
       switch, in PRE as well as in the capture, so ENV rises without THR's
       load
     - startup at every corner and over 20 samples at ss_cold
   * - 36
     - With EN tied to VDD and VDD ramped from 0 to 1.62 V in 100 us at
       ss_cold, the PRE timer is never charged, PRE and PRET never assert,
       RDY rises about 70 us into the ramp with THR at 0 V, and a 3 mV frame
       at 300 us yields no bits.
     - breaks start-up whenever EN is high before the supply settles
     - the timers are held while EN is low or VDD rises faster than about
       5 mV/us (ENC), the detector's and slicer's clamps hold ENV, THR and
       PK meanwhile, two NB units load VB, and RDY is low while the slope
       detector is on
     - ready_ramp and ready_once at every corner

The sequence that answers rows 33 to 36 was reviewed before it was built,
by a fresh reviewer with the specification, the plan and its proposal, hand
calculation and single-block runs of the kit's models. Rows 37 to 40 are
those findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - In a supply ramp at ss_cold the proposed circuit captured THR 1.7 to
       2.7 mV above its final value, because the ramp had lifted VB and ENV
       through the coupling capacitors and ENV was still falling. THR then
       needs 375 x ln(2.7/2) = 113 us more to enter the 2 mV band.
     - breaks ready_ramp at ss_cold, nominal and with mismatch
     - the pump is removed instead of waited out: the clamps hold ENV at
       VSS during the ramp and two NB units load VB while the slope detector
       is on; the buffer's systematic offset, first trimmed at ss_cold by
       a 2.5 % wider output load, is now held under 0.1 mV at every
       crossing by low-Vt cascodes (row 42)
     - ready_ramp; startup prints thr_error_mv, +0.44, +0.08 and +0.56 mV
       on the ramp at ss_cold, tt and ff_hot (schematic, extracted core,
       commit 82abba6)
   * - 38
     - A detector sink raised to 20 nA gives a threshold of 14.3 mV/us at
       ff, 105 C, 1.62 V against a 16.2 mV/us ramp, about 1.1 sigma of the
       mirror's and sink's mismatch, and a missed ramp falls back to the
       start that captured THR 65 mV high.
     - breaks ready_ramp at the fast, hot, low-supply crossing
     - the sink stays at 10 nA (0.42/2, 7.2 mV/us at ff_hot) and the
       diode and mirror are 8/4 pfets
     - startup on a 100 us ramp to 1.62 V at ff, 105 C (``signoff sim
       signoff/homingwake.toml startup --corner ff_hot --at ramp=1 --at
       vdd=1.62``, commit 22acf53, schematic, extracted core): the detector
       held the sequence to the ramp's end, RDY rose at 129.5 us, t_ready
       73.2 us from VDD's final value, thr_error_mv +0.27; with 20 mismatch
       samples (``--samples 20``, commit effde86) RDY rose no earlier than
       126.7 us in every sample, so the detector held through the ramp in
       20 of 20, and 19 of 20 were ready within 150 us (the slowest 175.3
       us, THR 2.98 mV high)
   * - 39
     - Ramps slower than the detector's threshold and faster than a few ms
       are neither held nor harmless: the pump on THR scales with the slope.
     - threatens ready_time for supply ramps of about 0.3 to 3 ms with EN
       tied high
     - open: the detector holds ramps faster than about 7 mV/us at ff_hot
       and 3.5 mV/us at ss_cold; slower ones run the sequence on a moving
       supply and capture THR far off, so the datasheet asks for a supply
       that settles within 0.25 ms when EN is tied high, and the case is
       listed in signoff/pending
     - startup with ``--at ramp=1 --at tramp=0.3m,1m`` at ff_hot and
       ss_cold (commit 857b69b): held and ready in 118.9 us at ss_cold with
       0.3 ms; not held at ff_hot with 0.3 ms (thr_error_mv -217) and 1 ms
       (-278), nor at ss_cold with 1 ms (-133), with no valid first edge
   * - 40
     - The proposed skewed timer inverter trips at 0.43 to 0.61 V, not near
       Vtn, so it does not equalise the phases across corners, and the
       phases still scale with VDD minus the trip point.
     - threatens ready_time at ss, -40 C, 1.98 V
     - not built: the timers keep their plain inverters, and the PRE timer
       waits for VB, which takes the reference's start-up overshoot out of
       PRE; the phases still scale with VDD
     - startup at ss, -40 C, 1.98 V (``--corner ss_cold --at ramp=0,1 --at
       vdd=1.98``, commit 22acf53, schematic, extracted core): t_ready 136.2
       us after an enable and 130.7 us after a ramp, thr_error_mv +0.29 and
       +0.38
   * - 41
     - With EN tied high and a 10 us supply ramp, STRT never clamps, VB
       reaches 1.2 V and the receiver stays deaf 1 to 2 ms after RDY.
     - breaks ready_time on fast ramps
     - STRT's 2 pF returns to VDD
     - ready_ramp_10us, ready_ramp_30us
   * - 42
     - At 105 C the reference-current timers end before ENV settles and the
       buffer's mirror adds -1.4 mV, so THR starts 3 to 7 mV low.
     - breaks ready_time at 105 C
     - RC timers, cascoded buffer mirror
     - ready_hot_low, ready_hot_high
