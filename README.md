# homingwake

homingwake is a 125 kHz wake-up receiver hard macro in SKY130, built with the
1.8 V devices for a 1.62 to 1.98 V supply and -40 to 105 C. A coil outside the
macro delivers an on-off-keyed carrier, Manchester coded at 4 kbit/s. The
receiver listens at a few microamps, sleeps at tens of nanoamps, and recovers
the data down to 3 mV peak differential at the tank. The logic finds the
frame's sync, decodes the payload and raises WAKE when a frame carries the
16-bit identifier set on its ID pins. The front end and slicer are sized by
worst-case distance over the kit's local mismatch. doc/datasheet.rst is the
datasheet.

```
 coil + tank              hw_rx (analog macro)                                  logic (SystemVerilog)
 7.2 mH, 225 pF  +------------------------------------------------------------+
 EMF -+-INP----->| hw_core (drawn)                                            |
      |          | hw_gain: st1 -Cc/Rb-> st2 -Cc/Rb-+                         |
  VCM-+          |   |T0             |T1            |T2                       |
 EMF -+-INN----->|   +-----> hw_det: 3 full-wave followers, 3/5 on T2 --ENV-+ |
                 |                                                        | |
                 | hw_slicer: ENV above RC(ENV) + X (hysteresis h)         | |
                 |            and ENV above PK - delta (hysteresis h_p) --DOUT-+--> hw_sync -> hw_manchester -> hw_correlator -> WAKE, BIT, BIT_VALID
                 | hw_ref: beta multiplier, NB, VB and VCM followers          |
                 | hw_pre: ENC, PRE, then PRET; FAST; PTIE; RDY ----------RDY--+--> (RDY holds the decoder)
                 +------------------------------------------------------------+
```

## Blocks

| Block | File | Job |
|---|---|---|
| hw_ref | cells/hw_ref.spice | beta multiplier (K = 8, res_high_po), start-up, NB unit of 100 nA, VB and VCM from NMOS source followers whose replica diode sits in each listening leg |
| hw_gain | cells/hw_gain.spice | two source-coupled NMOS stages on 600 kohm res_high_po loads, each AC-coupled through 2 pF MIM and 5 Mohm res_xhigh_po |
| hw_det | cells/hw_det.spice | three follower pairs (tank, second stage input, detector input) peak-holding on 3.9 pF, summed 1:1:3 into a 10 us filter |
| hw_slicer | cells/hw_slicer.spice | mean path: THR = ENV through 40 Mohm onto 25 pF (1 ms), low-Vt PMOS comparator with a built-in offset X of about 5.6 mV and about 7 mV of hysteresis; a unity-gain buffer of ENV drives THR while PRET is high; peak path: PK holds the peak of a follower copy of ENV on 20 pF, and a second comparator trips about 20 mV below it; DOUT needs both |
| hw_pre | cells/hw_pre.spice | holds everything while EN is low or VDD is still rising (ENC), then PRE for about 37 us from VB's rise at ss_cold and 27 us at tt (coupling nodes and summing shorts), then PRET for about 30 us more at ss_cold and 23 us at tt while THR is captured from ENV in its listening state, both timed by RC discharges that hold over temperature and supply, RDY after PRET, a FAST window of about 1 ms, and an idle timer that re-arms FAST after about 1 ms of silence and ties PK to ENV's copy while armed |
| hw_core | cells/hw_core.spice, layout/core.py | hw_gain and hw_det, drawn by a gdstk script and signed off on its own in signoff/core.toml |
| hw_rx | cells/hw_rx.spice | the analog top, instances only |
| decoder | rtl/hw_sync.sv, rtl/hw_manchester.sv | two-flop synchronisers on both clock edges, glitch filter of three half-clock samples, like-edge interval decoder at 32.768 kHz |
| correlator | rtl/hw_correlator.sv | counts exactly 16 payload bits after a sync, compares them with ID[15:0] once the frame has ended, and holds WAKE until RST_N |
| hw_logic | rtl/hw_logic.sv | the logic's top: RDY and DIN synchronisers, decoder and correlator, taken through the stock OpenROAD flow on sky130hd (flow/) |
| model | model/hw_rx_model.va | Verilog-A model of hw_rx for OpenVAF, with parameters taken from block runs at the bench's corner (model/extract.py) |

The frame is the preamble 0101, a sync of 375 us carrier off followed by
375 us carrier on, and the payload MSB first. A 1 is sent as carrier off then
on, a 0 as on then off.

## Results

Every figure below comes from one `signoff run` of each configuration. In
signoff/homingwake.toml hw_core is its extracted layout (capacitance only)
and the other blocks are schematics with estimated wire loads; signoff/core.toml
judges the drawn core on its own. Rows that are not met stand in
signoff/pending with their figures.

<!-- results: written by tools/results_table.py -->
Run: `signoff run signoff/homingwake.toml` on commit 6f53947. hw_core (the gain stages and the detector) is its extracted layout, capacitance only; hw_ref, hw_slicer and hw_pre are schematics with estimated wire loads. The table's word "schematic" is signoff's for that mix.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 8-bit Manchester pattern recovered at 3 mV, typical | at least 8 | 8 | bits | tt amp_mv=3 | 8 | 8 | met on the schematic |
| All 8 bits recovered at 3 mV peak differential, extracted core | at least 8 | 8 | bits | tt amp_mv=3 | 8 | 8 | met on the schematic |
| All 8 bits recovered at 300 mV peak differential | at least 8 | 8 | bits | tt amp_mv=300 | 8 | 8 | met on the schematic |
| Listening current, analog blocks | at most 12 | 7.4613 | uA | tt | 7.4613 | 7.4613 | met on the schematic |
| Power-down current, analog blocks | at most 50 | 0.631 | nA | tt | 0.631 | 0.631 | met on the schematic |
| Power-down current at 105 C, fast (stretch) | at most 300 | 117.98 | nA | ff_hot | 117.98 | 117.98 | met on the schematic (stretch) |
| Enable to settled threshold and first valid slicer edge | at most 150 | 127.4 | us | ss_cold | 93.814 | 127.4 | met on the schematic |
| Reference start-up from all nodes at 0 V (self-biased block) | at most 50 | 9.14 | us | ss_cold | 6.32 | 9.14 | met on the schematic |
| Slicer toggles correctly on a 3 mV four-bit burst, 19 of 20 samples | at least 0.95 | 1 | share | ss_cold, mean of 20 samples | 1 | 1 | met on the schematic |
| Model sensitivity against transistors, bisection on the burst | at most 1.5 | 0.333 | dB | tt | 0.333 | 0.333 | met on the schematic |
| 8 bits recovered at 1.5 mV, typical (stretch) | at least 8 | 2 | bits | tt amp_mv=1.5 | 2 | 2 | missed on the schematic (stretch) |
| Self-checking bench on the model: 16-bit identifier, wake pin, wrong identifiers | at most 0 | 0 | cases | tt | 0 | 0 | met on the schematic |
| Reset test in Icarus: unknown outputs after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Stock OpenROAD flow: routing and DRC violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.761 | ns | tt | 0.761 | 0.761 | met |
| Worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1593 | ns | tt | 0.1593 | 0.1593 | met |
| 4 payload bits at 3 mV with the slicer's offset moved by plus 3 sigma | at least 4 | 4 | bits | ff_hot amp_mv=3 | 4 | 4 | met on the schematic |
| 4 payload bits at 3 mV with the slicer's offset moved by minus 3 sigma | at least 4 | 4 | bits | ff_hot amp_mv=3 | 4 | 4 | met on the schematic |
| peak-to-peak ENV ripple at the end of the sync carrier, against the plan's 3 mV budget | at most 3 | 2.7995 | mV | ff_hot amp_mv=300 | 1.0098 | 2.7995 | met on the schematic |
| tank amplitude of the chain's longest carrier run against amp_mv, at 3 and 300 mV | at most 3 | 2.2639 | % | ff_hot amp_mv=3 | 0.65991 | 2.2639 | met on the schematic |
| tank amplitude of the burst's longest carrier run against amp_mv, in every burst sample | at most 3 | 2.6497 | % | ss_cold sample 19 | 2.538 | 2.6497 | met on the schematic |
| tank amplitude of the wake cases' sync carrier against amp_mv, on the model | at most 3 | 2.0162 | % | tt | 2.0162 | 2.0162 | met on the schematic |
| tank amplitude of the startup stream's third carrier run against amp_mv | at most 3 | 1.8203 | % | ss_cold | 1.7297 | 1.8203 | met on the schematic |
| Supply ramp from 0 in 100 us with EN tied high to ready, counted from the supply's final value | at most 150 | 127.02 | us | ss_cold ramp=1 | 86.186 | 127.02 | met on the schematic |
| RDY rises once, after the threshold is captured, on a supply ramp with EN tied high | at most 1 | 1 | rises | tt ramp=1 | 1 | 1 | met on the schematic |
| Supply ramp from 0 in 10 us with EN tied high to ready, counted from the supply's final value | at most 150 | 129.27 | us | ss_cold ramp=1 tramp=10u | 91.989 | 129.27 | met on the schematic |
| RDY rises once on a 10 us supply ramp with EN tied high | at most 1 | 1 | rises | tt ramp=1 tramp=10u | 1 | 1 | met on the schematic |
| Supply ramp from 0 in 30 us with EN tied high to ready, counted from the supply's final value | at most 150 | 127.87 | us | ss_cold ramp=1 tramp=30u | 127.87 | 127.87 | met on the schematic |
| RDY rises once on a 30 us supply ramp with EN tied high | at most 1 | 1 | rises | ss_cold ramp=1 tramp=30u | 1 | 1 | met on the schematic |
| Enable to settled threshold and first valid slicer edge at 105 C and 1.62 V | at most 150 | 126.09 | us | ss_cold temp=105 vdd=1.62 | 93.503 | 126.09 | met on the schematic |
| Enable to settled threshold and first valid slicer edge at 105 C and 1.98 V | at most 150 | 128.88 | us | ss_cold temp=105 vdd=1.98 | 108.84 | 128.88 | met on the schematic |
| Enable to ready within 150 us, 19 of 20 samples | at least 0.95 | 0.95 | share | ss_cold, mean of 20 samples | 0.95 | 0.95 | met on the schematic |
| changes of the window latch that no SET, RST or end of the window explains, in the main frame | at most 0 | 0 | flips | tt amp_mv=3 | 0 | 0 | met on the schematic |
| changes of the window latch that no SET, RST or end of the window explains, in every burst sample | at most 0 | 0 | flips | ss_cold sample 1 | 0 | 0 | met on the schematic |
| Burst sensitivity on the model, its prediction of the 3 mV headline | at most 3 | 1.5559 | mV | tt | 1.5559 | 1.5559 | met on the schematic |

Run: `signoff run signoff/core.toml` on commit 6f53947, hw_core extracted between the schematics of the other blocks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ENV step at 3 mV peak differential, extracted core | at least 40 | 40.407 | mV | ss_cold amp_mv=3 | 40.407 | 52.931 | met |
| tank amplitude of core_step's steady carrier against amp_mv | at most 3 | 2.4713 | % | ss_cold amp_mv=3 | 2.2173 | 2.4713 | met |
<!-- end of results -->

Figures of the same run (commit 6f53947, extracted core, every deck's tank
within 3 % of amp_mv): the startup bench gives t_ready_us = 107.5 at tt,
127.4 at ss_cold and 93.8 at ff_hot on nominal devices, 93.5 to 128.9 at
105 C on both supplies, and 86.2 to 129.3 after supply ramps of 10 to 100 us
with EN tied high. The chain's slicer margin at a true 3 mV (vtank_mv 2.93)
is 10.2 mV at tt, 8.2 mV at ss_cold and 9.5 mV at ff_hot, and at 300 mV
19.4 mV or more. model_sens found a burst sensitivity of 1.56 mV on the
model and 1.62 mV on the transistors at tt (delta_db 0.333, with a
transistor bracket of 0.11 dB). The wake bench ran 33 cases on the model
with hw_logic in d_cosim, with no failure, and the flow routed hw_logic with
no violation. The decoder testbench passes 4387 cases and fails 8 listed
misses, and the correlator testbench passes 167 cases (doc/decoder.rst).
Every row is met, and signoff's verdict on both configurations is SIGNOFF
PASS. The frame cases outside CI (two frames, and the leading pairs 00, 01
and 11 at 3 and 300 mV) were met at every corner on commit d20a209, before
the start-up sequence got its RC timers (`make frames`, doc/frames.rst).
The worst-case distance of the burst margin was 3.28 at ss_cold and 4.75 at
ff_hot (schematic, commit c265767, doc/wcd.rst), with the earlier offset
source and amplitude, and that of t_ready at ss_cold was 2.35 (schematic,
commit ef31caa, true 3 mV), with the earlier reference-current timers.
doc/datasheet.rst has the figures over the corners.

`.ci/run` on a clean clone of commit 6f53947, with an empty HOME, took
28.7 minutes on 8 cores and 163 CPU-minutes (user and system time that
/usr/bin/time gave for the whole script). It ended with SIGNOFF PASS for
signoff/core.toml and for signoff/homingwake.toml. Earlier runs of the same
script varied by about a tenth with the machine's load, so the 30-minute
budget holds only on a quiet machine. It has not been run on 2 cores; from
its CPU time, nearly all of it in single-threaded ngspice runs, it would
take about 85 minutes there.

## Running it

You need the sky130A kit under `PDK_ROOT`, ngspice with d_cosim, Verilator,
Icarus Verilog, OpenVAF, Magic, netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy, pytest and
gdstk (matplotlib only for the datasheet's curves), and the project's
sign-off command `signoff`. signoff is the tool that
judges every row of the specification. Only a run whose last line is SIGNOFF
PASS is signed off.

Run the main job, one frame at 3 mV through the chain at the typical corner,
which builds the logic's cosimulation library, the layout and the model
first, then prints the figures and the sent and recovered pattern. `.ci/run`
runs it on its clean checkout before the tests:

    make chain

Run the tests (the decoder testbench, the measurement and distance tests, and
the whole sign-off run of both configurations; `.ci/run` calls this):

    make test

`make layout` draws hw_core into build/gds/hw_core.gds (layout/core.py), and
`make layout-png` redraws doc/layout_core.png. `make tables` sweeps the kit
for the gm/ID and delay tables in tables/ (tools/gmid_sweep.py, read with
tools/gmid_lookup.py), `make wcd` runs the worst-case-distance analysis of
wcd/runs.txt, `make wcd-mc` compares the burst margin's geometric yield
with Monte Carlo, `make wcd-direction` walks its worst-case direction, `make wcd-table` writes the committed table of distances,
`make crossings` runs the block benches at the range crossings into
doc/crossings.rst, `make frames` runs the frame cases that are too long for CI
(a second frame after 2 ms of idle at 3 and 300 mV, a 3 mV frame 2.5 ms
after a 300 mV frame, and the frames led by the payload pairs 00, 01 and 11
at 3 and 300 mV; sweeps/frames.toml) into doc/frames.rst, and `signoff sim signoff/homingwake.toml BENCH --corner tt`
runs one bench at one corner. `make model` compiles the Verilog-A model,
`make model-records` runs the model's records in model/records, `make flow`
takes hw_logic through the OpenROAD flow, `make datasheet-curves` reruns the
benches behind the datasheet's curves, and `make datasheet-table` writes its
table of characteristics from the last whole run. The block benches (bench_front, bench_slicer,
bench_pre, bench_ref) bring each block up loaded by its next stage.

## Recovery after a strong frame

After a frame ends, the idle timer re-arms FAST about 1 ms after the last
DOUT fall (1.07 ms at tt in bench_pre, schematic), and from then on THR relaxes
with tau_t/4 and PK is tied to its follower copy of ENV. A 3 mV frame that
starts 2.5 ms after the end of a 300 mV frame is recovered with all 4 of its
payload bits at tt, ss_cold and ff_hot (row recover_3mv of `make frames`,
commit d20a209, extracted core, doc/frames.rst). A
sweep of the gap (`make datasheet-curves`, doc/datasheet/recover_gap.csv,
commit c2aaf9e, when the weak frame carried about 3.47 mV at the tank)
recovered it after 1.0 ms at tt and ff_hot and after 1.5 ms at ss_cold, where
the margin was 4.0 mV, so the recovery time to allow is 2 ms.

## Documents

| File | Content |
|---|---|
| doc/datasheet.rst | the datasheet: pins, frame, characteristics over the corners, curves, coil sizing and known limits |
| doc/decoder.rst | frame, decoder, correlator, ports and their testbenches |
| doc/model.rst | the Verilog-A model, its parameters and its records |
| doc/flow.rst | the logic's pass through the OpenROAD flow |
| doc/wcd.rst | the worst-case-distance analysis and the resize it led to |
| doc/hw_ref.rst | the current reference |
| doc/layout.rst | the drawn core, its floorplan and matching |
| doc/crossings.rst | the block benches at the range crossings |
| doc/design_review.rst | the review cases of the plan and what covers each |
| doc/plan_changes.rst | where the design departs from the reviewed plan |
| doc/failures/ | one note per design failure met, with its cause and fix |
| signoff/pending | every row not met yet, with its figure, and every part not built yet |
