homingwake datasheet
====================

homingwake is a 125 kHz wake-up receiver hard macro in SKY130, built with
the 1.8 V devices for a 1.62 to 1.98 V supply and -40 to 105 C. It takes the
on-off-keyed carrier of an LF coil, Manchester coded at 4 kbit/s, and raises
WAKE when a frame carries the 16-bit identifier that is set on its pins. It
listens at 7.5 uA and sleeps at 0.6 nA at tt, 1.8 V and 27 C, and it recovers
every bit of a frame from 3 mV peak differential at the tank to 300 mV at
every corner.

The macro has two parts. hw_rx is the analog receiver (reference, two gain
stages, envelope detector, slicer and precharge), and hw_logic is the
synchronous logic (synchroniser, Manchester decoder and identifier
correlator) that you place in your digital domain, clocked at 32.768 kHz.

Block diagram
-------------

::

   coil + tank             hw_rx                                                hw_logic
   7.2 mH, 225 pF  +---------------------------------------------------+   +----------------------+
   EMF -+-INP----->| hw_gain: stage 1 -Cc/Rb-> stage 2 -Cc/Rb-+          |   |                      |
        |          |   |T0            |T1              |T2    |          |   | hw_sync (2 flops)    |
    VCM-+          |   +------> hw_det: 3 full-wave followers --ENV--+   |   |   -> hw_manchester   |
   EMF -+-INN----->|                                             |   |   |   -> hw_correlator   |
                   | hw_slicer: ENV above RC(ENV) + X, and        |   |   |        vs ID[15:0]   |
                   |            ENV above PK - delta ----------DOUT-----+-->| DIN        WAKE ---->|
                   | hw_ref: beta multiplier, NB, VB, VCM            |   |            BIT ----->|
                   | hw_pre: PRE, PRET, FAST, idle timer ----------RDY--+-->| RDY   BIT_VALID ---->|
                   +---------------------------------------------------+   +----------------------+
                    EN                                                        CLK 32.768 kHz, RST_N

The tank's envelope changes by about 0.17 dB/us, so at strong fields the
carrier-off half-bits are shallow dips. The detector therefore sums
followers on the tank (T0), the second stage's input (T1) and the detector's
input (T2), which gives an envelope that is close to logarithmic in the
amplitude. The slicer compares ENV with two thresholds. The mean path (THR,
ENV through a 1 ms RC, plus an offset X) rules at small signals, and the
peak path (PK, the held peak of ENV, less a step delta) takes over once the
step is large. DOUT is high only while ENV is above both.

Pins
----

hw_rx, the analog macro:

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - EN
     - input
     - high to listen, low for power-down (every bias off, DOUT and RDY low)
   * - INP, INN
     - analog input
     - tank terminals, DC-coupled to the first stage's gates
   * - VCM
     - analog output
     - bias for the coil's centre tap, about 0.77 V at tt
   * - DOUT
     - output
     - slicer decision, high while the carrier is on
   * - RDY
     - output
     - high once the start-up sequence has settled the threshold

hw_logic, the synchronous logic:

.. list-table::
   :header-rows: 1
   :widths: 10 10 60

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 32.768 kHz clock
   * - RST_N
     - input
     - active-low reset, asynchronous assertion; the only way to clear WAKE
   * - RDY
     - input
     - from hw_rx; while low, the decoder and the correlator are held idle
   * - DIN
     - input
     - DOUT of hw_rx, synchronised inside
   * - ID[15:0]
     - input
     - the identifier to wake on, static
   * - WAKE
     - output
     - asserted after a frame with exactly 16 payload bits equal to ID, held until RST_N
   * - BIT, BIT_VALID
     - output
     - each decoded payload bit, with a one-clock strobe

Operation
---------

Start-up
~~~~~~~~

When EN rises, the reference starts and VB reaches 90 % of its value 14 to
18 us later. hw_pre then holds PRE for about 37 us at ss_cold (27 us at tt,
20 us at ff_hot), which ties the gain stages' coupling nodes to VB and
shorts the detector's summing resistors. PRET then runs about 30 us more at
ss_cold (23 us at tt, 18 us at ff_hot) while ENV settles in its listening
state, and a unity-gain buffer of ENV holds THR on it throughout. Both
phases are RC timers, so they last the same at -40 and 105 C and at either
supply. PK is tied to its follower copy of ENV and DOUT is held low
until PRET ends. RDY rises at the end of PRET, and FAST then shunts the
threshold resistor for about 1 ms so that THR follows any rest offset
quickly.

If EN is high while the supply comes up, hw_pre holds the whole sequence,
with ENV, THR and PK clamped at VSS, for as long as VDD rises faster than
about 5 mV/us (3.5 mV/us at ss_cold, 7 mV/us at ff_hot), and starts it
about 5 to 8 us after the supply stops rising. The reference's start-up
clamp rises with the supply, so VB and VCM are held while the reference
starts however fast the supply comes up. From the supply's final value to
the first valid edge took 101 to 108 us at tt, 127 to 129 us at ss_cold and
86 to 92 us at ff_hot for ramps of 10, 30 and 100 us (startup bench with
``--at ramp=1``, commit 904ff42, extracted core, the 30 us ramp at ss_cold
only). The start-up curve below shows the sequence at tt after an enable.

Frame
~~~~~

A 1 is sent as carrier off then on, and a 0 as carrier on then off, with a
half-bit of 125 us. A frame is the preamble 0101, the sync (375 us of carrier
off followed by 375 us on, a Manchester violation) and the payload, MSB
first. The wake frame carries 16 payload bits.

.. list-table::
   :header-rows: 1

   * - Part
     - Carrier pattern
     - Length
   * - preamble 0101
     - on off off on on off off on
     - 1.0 ms
   * - sync
     - off off off on on on
     - 0.75 ms
   * - payload, 16 bits
     - one half-bit pair a bit
     - 4.0 ms

Decoding and WAKE
~~~~~~~~~~~~~~~~~

The decoder samples DIN on both clock edges and keeps a level after three
equal samples, so runs of 46 us and longer are kept and glitches under
30.5 us are dropped. It times the intervals between like edges, which cancels
the tank's ring-up and ring-down delay, and restarts on every sync. The
correlator counts the payload bits after a sync and compares them with ID.
WAKE is asserted only when the frame ends after exactly 16 bits that match.
A code violation, RDY low or RST_N clears the count, and WAKE stays high
until RST_N. doc/decoder.rst gives the decoder's and the correlator's
details.

Electrical characteristics
--------------------------

Each figure below is the minimum, the typical (tt, 1.8 V, 27 C) and the
maximum over the corners that its row names, from one `signoff run` of
signoff/homingwake.toml. The source column says what was simulated: the
schematic blocks with the extracted hw_core ("extracted core"), the schematic
of every block, or the Verilog-A model. The corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 105 C, resistors and capacitors low).

.. datasheet table: written by tools/datasheet_table.py

Run: ``signoff run signoff/homingwake.toml`` on commit 6f53947.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - 8-bit Manchester pattern recovered at 3 mV, typical
     - tt, amp_mv=3
     - 
     - 8
     - 
     - bits
     - at least 8
     - extracted core
   * - All 8 bits recovered at 3 mV peak differential, extracted core
     - ff_hot, ss_cold, tt, amp_mv=3
     - 8
     - 8
     - 8
     - bits
     - at least 8
     - extracted core
   * - All 8 bits recovered at 300 mV peak differential
     - ff_hot, ss_cold, tt, amp_mv=300
     - 8
     - 8
     - 8
     - bits
     - at least 8
     - extracted core
   * - Listening current, analog blocks
     - tt
     - 
     - 7.461
     - 
     - uA
     - at most 12
     - extracted core
   * - Power-down current, analog blocks
     - tt
     - 
     - 0.631
     - 
     - nA
     - at most 50
     - extracted core
   * - Power-down current at 105 C, fast (stretch)
     - ff_hot
     - 118
     - 
     - 118
     - nA
     - at most 300
     - extracted core
   * - Enable to settled threshold and first valid slicer edge
     - ff_hot, ss_cold, tt
     - 93.81
     - 107.5
     - 127.4
     - us
     - at most 150
     - extracted core
   * - Reference start-up from all nodes at 0 V (self-biased block)
     - ff_hot, ss_cold, tt
     - 6.32
     - 7.48
     - 9.14
     - us
     - at most 50
     - extracted core
   * - Slicer toggles correctly on a 3 mV four-bit burst, 19 of 20 samples
     - ss_cold
     - 1
     - 
     - 1
     - share
     - at least 0.95
     - extracted core
   * - Model sensitivity against transistors, bisection on the burst
     - tt
     - 
     - 0.333
     - 
     - dB
     - at most 1.5
     - model against extracted core
   * - 8 bits recovered at 1.5 mV, typical (stretch)
     - tt, amp_mv=1.5
     - 
     - 2
     - 
     - bits
     - at least 8
     - extracted core
   * - Self-checking bench on the model: 16-bit identifier, wake pin, wrong identifiers
     - tt
     - 
     - 0
     - 
     - cases
     - at most 0
     - model with the RTL in d_cosim
   * - Reset test in Icarus: unknown outputs after reset
     - tt
     - 
     - 0
     - 
     - outputs
     - at most 0
     - RTL in Icarus
   * - Stock OpenROAD flow: routing and DRC violations
     - tt
     - 
     - 0
     - 
     - violations
     - at most 0
     - routed gate-level netlist
   * - Worst setup and hold slack at the slow corner, 5% derate
     - tt
     - 
     - 0.761
     - 
     - ns
     - at least 0
     - routed gate-level netlist
   * - Worst setup and hold slack at the fast corner, 5% derate
     - tt
     - 
     - 0.1593
     - 
     - ns
     - at least 0
     - routed gate-level netlist
   * - 4 payload bits at 3 mV with the slicer's offset moved by plus 3 sigma
     - ff_hot, amp_mv=3
     - 4
     - 
     - 4
     - bits
     - at least 4
     - extracted core
   * - 4 payload bits at 3 mV with the slicer's offset moved by minus 3 sigma
     - ff_hot, amp_mv=3
     - 4
     - 
     - 4
     - bits
     - at least 4
     - extracted core
   * - peak-to-peak ENV ripple at the end of the sync carrier, against the plan's 3 mV budget
     - ff_hot, amp_mv=3
     - 1.01
     - 
     - 1.01
     - mV
     - at most 3
     - extracted core
   * - peak-to-peak ENV ripple at the end of the sync carrier, against the plan's 3 mV budget
     - ff_hot, amp_mv=300
     - 2.799
     - 
     - 2.799
     - mV
     - at most 3
     - extracted core
   * - tank amplitude of the chain's longest carrier run against amp_mv, at 3 and 300 mV
     - ff_hot, ss_cold, tt, amp_mv=3
     - 2.232
     - 2.232
     - 2.264
     - %
     - at most 3
     - extracted core
   * - tank amplitude of the chain's longest carrier run against amp_mv, at 3 and 300 mV
     - ff_hot, ss_cold, tt, amp_mv=300
     - 0.6599
     - 0.7204
     - 0.8515
     - %
     - at most 3
     - extracted core
   * - tank amplitude of the burst's longest carrier run against amp_mv, in every burst sample
     - ss_cold
     - 2.538
     - 
     - 2.65
     - %
     - at most 3
     - extracted core
   * - tank amplitude of the wake cases' sync carrier against amp_mv, on the model
     - tt
     - 
     - 2.016
     - 
     - %
     - at most 3
     - model with the RTL in d_cosim
   * - tank amplitude of the startup stream's third carrier run against amp_mv
     - ff_hot, ss_cold, tt
     - 1.73
     - 1.73
     - 1.82
     - %
     - at most 3
     - extracted core
   * - Supply ramp from 0 in 100 us with EN tied high to ready, counted from the supply's final value
     - ff_hot, ss_cold, tt, ramp=1
     - 86.19
     - 101.4
     - 127
     - us
     - at most 150
     - extracted core
   * - RDY rises once, after the threshold is captured, on a supply ramp with EN tied high
     - ff_hot, ss_cold, tt, ramp=1
     - 1
     - 1
     - 1
     - rises
     - at most 1
     - extracted core
   * - Supply ramp from 0 in 10 us with EN tied high to ready, counted from the supply's final value
     - ff_hot, ss_cold, tt, ramp=1 tramp=10u
     - 91.99
     - 108.1
     - 129.3
     - us
     - at most 150
     - extracted core
   * - RDY rises once on a 10 us supply ramp with EN tied high
     - ff_hot, ss_cold, tt, ramp=1 tramp=10u
     - 1
     - 1
     - 1
     - rises
     - at most 1
     - extracted core
   * - Supply ramp from 0 in 30 us with EN tied high to ready, counted from the supply's final value
     - ss_cold, ramp=1 tramp=30u
     - 127.9
     - 
     - 127.9
     - us
     - at most 150
     - extracted core
   * - RDY rises once on a 30 us supply ramp with EN tied high
     - ss_cold, ramp=1 tramp=30u
     - 1
     - 
     - 1
     - rises
     - at most 1
     - extracted core
   * - Enable to settled threshold and first valid slicer edge at 105 C and 1.62 V
     - ff_hot, ss_cold, tt, temp=105 vdd=1.62
     - 93.5
     - 108
     - 126.1
     - us
     - at most 150
     - extracted core
   * - Enable to settled threshold and first valid slicer edge at 105 C and 1.98 V
     - ss_cold, tt, temp=105 vdd=1.98
     - 108.8
     - 108.8
     - 128.9
     - us
     - at most 150
     - extracted core
   * - Enable to ready within 150 us, 19 of 20 samples
     - ss_cold
     - 0.95
     - 
     - 0.95
     - share
     - at least 0.95
     - extracted core
   * - changes of the window latch that no SET, RST or end of the window explains, in the main frame
     - ff_hot, ss_cold, tt, amp_mv=3
     - 0
     - 0
     - 0
     - flips
     - at most 0
     - extracted core
   * - changes of the window latch that no SET, RST or end of the window explains, in the main frame
     - ff_hot, ss_cold, tt, amp_mv=300
     - 0
     - 0
     - 0
     - flips
     - at most 0
     - extracted core
   * - changes of the window latch that no SET, RST or end of the window explains, in every burst sample
     - ss_cold
     - 0
     - 
     - 0
     - flips
     - at most 0
     - extracted core
   * - Burst sensitivity on the model, its prediction of the 3 mV headline
     - tt
     - 
     - 1.556
     - 
     - mV
     - at most 3
     - model against extracted core

.. end of datasheet table

The continuous figures behind those rows come from the same run (commit
6f53947), read from each bench's own output in its run folder. They are
from the extracted core unless the source says otherwise.

.. list-table::
   :header-rows: 1

   * - Parameter
     - ss_cold
     - tt
     - ff_hot
     - Unit
     - Bench
   * - Slicer margin, 8-bit frame at 3 mV
     - 8.23
     - 10.20
     - 9.52
     - mV
     - chain
   * - Slicer margin, 8-bit frame at 300 mV
     - 19.39
     - 25.57
     - 28.02
     - mV
     - chain
   * - Idle margin, no carrier
     - 7.02
     - 8.73
     - 11.21
     - mV
     - chain at 3 mV
   * - ENV step at 3 mV
     - 40.4
     - 48.6
     - 52.9
     - mV
     - core_step (signoff/core.toml)
   * - Burst sensitivity, 4 bits after an idle interval
     -
     - 1.62
     -
     - mV
     - model_sens (transistors)
   * - Burst margin at 3 mV, least of 20 mismatch samples
     - 2.05
     -
     -
     - mV
     - burst
   * - Listening current
     -
     - 7.46
     - 11.40
     - uA
     - supply
   * - Power-down current
     -
     - 0.63
     - 118.0
     - nA
     - supply
   * - Reference current
     - 0.084
     - 0.122
     - 0.174
     - uA
     - refstart
   * - Reference start-up
     - 9.14
     - 7.48
     - 6.32
     - us
     - refstart
   * - Settling after EN (t_settle)
     - 85.1
     - 66.8
     - 51.0
     - us
     - startup
   * - First valid edge after the carrier (t_first)
     - 42.3
     - 40.7
     - 42.8
     - us
     - startup
   * - WAKE after the last payload bit
     -
     - 427
     -
     - us
     - wake (model with the RTL)

Curves
------

Each curve is drawn by tools/datasheet_plots.py from the runs that the CSV
file beside it names (`make datasheet-curves`).

.. figure:: datasheet/env_vs_amplitude.png

   ENV step against the tank amplitude at ss_cold, tt and ff_hot (core_step of
   signoff/core.toml, extracted core biased by hw_ref, doc/datasheet/env_vs_amplitude.csv).

.. figure:: datasheet/bits_vs_amplitude.png

   Bits recovered of an 8-bit frame against the tank amplitude (the model at
   tt with the logic, model/records).

.. figure:: datasheet/supply_vs_temperature.png

   Listening and power-down current against temperature at tt, 1.8 V (supply
   bench, extracted core, doc/datasheet/supply_vs_temperature.csv).

.. figure:: datasheet/startup.png

   Start-up from EN at tt, with a 3 mV carrier stream from t_settle (startup
   bench, extracted core, doc/datasheet/startup.csv).

.. figure:: layout_core.png

   The drawn hw_core (gain stages and detector), layout/core.py.

Sizing the coil and the EMF
---------------------------

The receiver is specified at the tank terminals. The bench tank is 7.2 mH
(two 3.6 mH halves with the centre tap on VCM) with 225 pF across it, which
resonates at 125 kHz, and is damped to Q = 20 by 113 kohm across the coil.
With the EMF induced in series with the coil, the peak differential voltage
at INP - INN is about Q times the EMF at resonance. The pads and the input
gates add about 2 pF per pin and detune the tank slightly. An AC analysis of
the bench tank with the receiver listening gives |V(INP - INN)/EMF| = 19.9
at 125 kHz at every corner, and each bench takes its EMF from that analysis.
Retune the capacitor for your coil so that the tank resonates at 125 kHz
with the receiver connected.

A coil of N turns and effective area A in a field of peak flux density B
delivers EMF = 2 pi f N A B. For the 3 mV sensitivity at Q = 20 you need an
EMF of about 0.15 mV peak (0.151 mV with the bench tank). For example, with
N A = 0.01 m^2 that is B = 0.151 mV / (2 pi 125 kHz 0.01 m^2), about 19 nT,
or a field strength of about 15 mA/m. Keep the Q near 20. A
higher Q raises the sensitivity but slows the envelope, and the decoder
needs each half-bit's edge within about 60 us of its place.

The largest amplitude judged is 300 mV at the tank (all 8 bits at every
corner). Above that the first stage clips, and ENV still rises at 1 V (the
ENV curve above). The model recovers all 8 bits from 2.3 mV to 1.17 V at the
tank at tt (model/records/amplitude.csv), which has not been run on
transistors above 300 mV. The input pins are the gates of the
first stage and are protected only by the kit's device limits, so keep the
tank within the supply rails.

Recovery after a strong frame
-----------------------------

After a strong frame, PK holds the frame's peak and decays slowly. About
1 ms after the last DOUT fall (1.07 ms at tt in bench_pre, schematic) the
idle timer re-arms FAST and ties PK and THR to ENV again, so a weak frame can
follow. The table gives the payload bits of a 3 mV frame (4 bits) that
starts a given idle gap after the end of a 300 mV frame (chain_recover with
gap_ms swept, extracted core, commit c2aaf9e, doc/datasheet/recover_gap.csv).
That sweep ran while the decks set their EMF with a fixed factor, so its weak
frame carried about 3.47 mV at the tank, not 3 mV. The 2.5 ms gap is the row
recover_3mv of `make frames` (doc/frames.rst), met at every corner at a true
3 mV on commit d20a209, with margins of 8.8 mV at ss_cold, 10.7 mV at tt and
9.4 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - Gap
     - ss_cold
     - tt
     - ff_hot
   * - 0.5 ms
     - 0 bits
     - 0 bits
     - 0 bits
   * - 1.0 ms
     - 0 bits
     - 4 bits, margin 8.5 mV
     - 4 bits, margin 12.9 mV
   * - 1.5 ms
     - 4 bits, margin 4.0 mV
     - 4 bits, margin 12.1 mV
     - 4 bits, margin 11.5 mV
   * - 2.0 ms
     - 4 bits, margin 11.2 mV
     - 4 bits, margin 11.8 mV
     - 4 bits, margin 11.5 mV

Leave at least 2 ms between a strong frame and a weak one. At 1.5 ms the
weak frame is still recovered at ss_cold, but with little margin. Two frames
of equal strength 2 ms apart are both recovered at 3 mV and at 300 mV (row
second_frame of `make frames`, commit d20a209, extracted core; margins of
9.1 to 10.6 mV at 3 mV and 22.8 to 29.8 mV at 300 mV over the corners).

Known limits
------------

Every row that is not met, and every check still open, stands in
signoff/pending with its figure. The ones that bear on using the IP are
these.

- The time from EN to a settled threshold and the first valid edge is
  127.4 us at ss_cold on nominal devices, against a limit of 150 us
  (commit 904ff42, extracted core). Of 20 mismatch samples at ss_cold with
  a true 3 mV at the tank, 19 are within 150 us, as the row asks, and the
  slowest takes 155 us, because its first edge comes 67.5 us after the
  carrier (doc/failures/hot_capture.rst). Allow about 160 us from EN before
  the first frame.
- With EN tied high, the supply must reach its final value within 0.1 ms.
  A ramp to 1.98 V in 0.25 ms (7.9 mV/us) is not held by the slope detector
  at ff_hot (threshold about 7 mV/us), the sequence then runs while VDD is
  still rising, and the threshold is captured 195 mV off, so no valid edge
  follows for milliseconds (commit 4cd8b78). At tt and ss_cold the 0.25 ms
  ramp was held on that commit, and ready in 87 and 120 us. With a slower
  supply, hold EN low until VDD has settled.
- The decoder drops a frame when glitches fall next to both edges of one
  like-edge interval and move them apart by more than half a half-bit
  (8 listed cases of its testbench).
- The worst-case distance of the burst margin (β = 3.28 at ss_cold) is a
  safe bound rather than a yield estimate. At 2.45 mV it gives Φ(1.19) =
  0.88 against a Monte Carlo yield of 0.963 ± 0.011, largely because the
  margin bends away from its linear model (doc/wcd.rst).
- The Verilog-A model has no offsets or mismatch, and its ENV step is
  11 to 14 % above the transistors' from 30 mV up (doc/model.rst).
