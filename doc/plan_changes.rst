Changes to the plan
===================

The design departs from the reviewed plan in the points below. Each came
from a simulation of the first circuit at tt, and each is recorded with its
cause in the design notes under doc/failures/.

Frame and decoder
-----------------

- A 1 is sent as carrier off then on and a 0 as on then off. The preamble is
  0101, and the sync is 375 us carrier off followed by 375 us carrier on (the
  plan had on then off), so the threshold recovers before the payload.
- The decoder samples DIN on both edges of the 32.768 kHz clock through a
  two-flop synchroniser on each edge and accepts a new level after three
  equal half-clock samples, so every run of 46 us or more is kept and every
  glitch under 30.5 us is dropped. The plan dropped runs under 2 clocks,
  which also dropped the 55 us runs that 70 us of duty distortion leaves.
- Like-edge intervals are counted in half-clocks and split at the midpoints
  between 2 to 7 half-bits. The sync is a falling-to-falling interval of 6 or
  7 half-bits, which valid data never has, whose rising edge came 4 half-bits
  after the rising edge before it, which an idle gap between frames never
  gives. Every sync restarts the decoding, and the first payload bits are
  placed by their distance in half-bits from the sync's edges.
- The correlator compares the 16 payload bits with ID only after 12 clocks
  (366 us) with no further bit, so that a frame of 17 or more bits raises no
  WAKE. WAKE therefore rises about 0.43 ms after the last payload bit (wake
  bench, model). RDY reaches the decoder and the correlator through its own
  two-flop synchroniser in hw_logic.

Gain and detector
-----------------

- Each stage has 600 kohm loads, for a gain near 12 with the next stage's
  5 Mohm counted (the plan had about 10). Tails are 20 copies of the NB unit.
- The follower pairs sit in their own p-well with the body on the source,
  hold on 2 pF, and run at 12.5 nA/um in every tap (the T2 pair is half as
  wide at half the sink current), so ENV does not move when PRE releases the
  summing shorts.
- hw_det and hw_slicer each contain a power-down clamp whose gates come from
  a local inverter of EN, so hw_det, hw_core and hw_slicer have an EN port.
  The clamps on ENV, THR and the peak hold are 0.42/1 against leakage at
  ff_hot.
- The filter capacitor is 8 pF (about 10 us) instead of 4 pF (5 us), so
  that the ripple at 250 kHz stays near 3 mV at ff_hot.
- The stages' low-pass corners are below the planned 1 MHz. The model's
  extraction (model/extract.py, an AC run of the extracted core) puts stage 1
  at 580 kHz at tt, 508 kHz at ss_cold and 674 kHz at ff_hot, and stage 2 at
  1.05 MHz at tt and 892 kHz at ss_cold. The 600 kohm loads with the next
  stage's gates and the wiring set that corner. At 125 kHz it costs under
  3 % of gain, and the chain rows hold at every corner with it.

Slicer
------

- The offset X and the hysteresis both come from reference currents
  injected into the ENV side of a low-Vt PMOS pair with diode loads. The
  hysteresis current is switched in while DOUT is low. The plan's
  cross-coupled loads would need a ratio of about 1.02 for 5 mV in weak
  inversion, below the loads' own mismatch.
- The peak path compares EA, a follower copy of ENV, with PK, its peak held
  on 20 pF. Both followers sit behind one low-Vt PMOS level shifter and run
  at 2.6 nA, so PK droops by about 0.13 mV/us instead of decaying with
  tau_p = 2 ms, and closes on a new peak with about 0.26 ms. Delta is about
  20 mV at tt, 22 mV at ss_cold and 15 mV at ff_hot, from a reference
  current against a pair in moderate inversion, so it does not track
  absolute temperature as the plan asked.
- X is about 5.6 mV at tt, 4.3 mV at ss_cold and 8.1 mV at ff_hot
  (bench_slicer), below the plan's 7 to 10 mV, and h is about 7 mV. At a
  true 3 mV the carrier runs had about 4 mV less margin than the idle
  interval, and X grows faster from tt to ff_hot than the ENV step, so the
  offset source was made smaller to re-centre the rising trip between them.
- Each comparator switches its own hysteresis current, and DOUT is the NOR
  of both comparators' low outputs and PRET.
- While the idle timer is armed, PK is tied to EA and FAST keeps THR at
  tau_t/4, instead of tying both to ENV for a few microseconds at the
  re-arm, so no charge is switched onto ENV.
- tau_t is 1 ms (40 Mohm into 25 pF) instead of 0.5 ms, because DOUT must stay
  high through a 500 us carrier run (the sync's on-run merged with a leading
  0), and the threshold resistors stay above 10 Mohm so that they do not load
  ENV's 1.2 Mohm source. FAST shunts R_t to tau_t/4 instead of tau_t/8.

Reference and precharge
-----------------------

- hw_ref drives VB and VCM from NMOS source followers whose replica diode
  sits in each listening leg, and has no PRE boost and no PRE input. It
  holds VB, VCM and the follower gates at VSS for 12 to 23 us after its loop
  starts, because the start-up kick briefly lifted them to 1.7 V, and the
  hold's capacitor returns to VDD so that a supply ramp with EN high is held
  too. The start-up injector is 0.42/8, and VB and VCM each carry 2 pF to
  VSS.
- The sequence has two phases instead of the plan's PRE then PRET with THR
  tied to ENV. PRE holds the coupling nodes and the summing shorts (hw_core's
  PRE and PRET pins are both wired to hw_pre's PRE). PRET then holds THR, PK
  and DOUT for about 30 us at ss_cold while ENV settles in its listening
  state, and RDY rises when PRET ends. THR is never tied to ENV: a
  unity-gain buffer of ENV in hw_slicer drives THR through a switch while
  PRET is high, so THR's 25 pF never loads the detector. The buffer stays on
  (800 nA at tt), and its offset (sigma 0.5 mV) is counted in the mean
  path's budget, 1.11 mV with the comparator's input pair against 1.3 mV.
  Low-Vt cascodes hold its mirror's drains equal, so its systematic offset
  stays under 0.1 mV from -40 to 105 C.
- Both timers of hw_pre discharge their MIM capacitors from VDD through
  res_xhigh_po instead of with reference current. A reference-current timer
  runs 1.6 times shorter at 105 C than at -40 C, while the nodes that PRE
  and the capture wait for settle with C n UT / I, which holds over
  temperature. The RC timers hold over temperature and supply and follow
  the process as that settling does.
- The PRE timer starts when VB rises, not when EN does, so the reference's
  start-up overshoot on NB does not shorten PRE, and PRE lasts the same
  after an enable and after a supply ramp.
- hw_pre holds the sequence while VDD rises faster than about 5 mV/us (a
  pfet diode into 2 pF against a 10 nA sink on NB), with EN high or low
  before. Its output ENC replaces EN at hw_core's and hw_slicer's enable
  pins, so the detector's and the slicer's clamps hold ENV, THR and PK at
  VSS while the supply ramps, and two more NB units load VB so the ramp
  coupled through the stage outputs does not lift it. RDY stays low while the
  detector is on. A ramp slower than the detector's threshold runs the
  sequence on a moving supply, and a ramp to 1.98 V in 0.25 ms at ff_hot is
  already that slow.
- FAST, PTIE and ARMED are gated by ENC, so they are low in power-down. PRE
  and PRET stay high there, holding the sequence in reset, and every node
  they switch is clamped.
- FAST opens at enable as well as at the first DOUT rise after about 1 ms of
  DOUT low, so that THR reaches its idle level quickly after PRE and every
  frame after a silence gets fast acquisition. The window lasts about 1 ms.
