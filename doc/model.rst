hw_rx behavioural model
=======================

The model (model/hw_rx_model.va) describes hw_rx by its equations, one
block at a time, and takes every parameter that matters for the signal path
from short runs of the blocks at the corner where it is used. It is written
for OpenVAF and loaded by ngspice as OSDI. Because OpenVAF compiles events
(cross, timer, transition, idtmod, absdelay) wrongly, the model is continuous
in time throughout. Every switch is a smooth step, every timer an integrator
in milliseconds and every comparator a bistable first-order state. A burst
that takes 30 s on transistors takes well under a second on the model.

Ports
-----

======== ========= ============================================================
Port     Direction Function
======== ========= ============================================================
VDD      supply    sets the output levels and draws ``ilisten`` while enabled
VSS      supply    ground
EN       input     high to listen, low for power-down (threshold VDD/2)
INP, INN input     tank output, ``cin`` to VSS and ``rin`` to VCM on each pin
VCM      output    centre-tap bias ``vcm0`` through ``rvcm``
DOUT     output    slicer output through ``rout``
RDY      output    high once PRET has ended, through ``rout``
ENV      output    detector output (the filter node)
THR      output    mean threshold
EA, PK   output    peak path: the copy of ENV and its held peak
MOK, POK output    mean and peak comparator states, 0 to VDD
======== ========= ============================================================

model/extract.py wraps the module in the subcircuit ``hw_rx_model`` with the
ports of hw_rx alone. Inside it the last six ports are nets named env, thr,
ea, pk, mok and pok, so ``v(xrx.env)`` on the model reads like
``v(xrx.env)`` on hw_rx, and ``v(xrx.thr)`` like ``v(xrx.xslicer.thr)``.

Equations
---------

**Gain stages.** Each stage is a tanh limiter followed by a one-pole low-pass
and the first-order high-pass of its coupling capacitor into Rb:

.. math::

   u_1 = V_{lim1}\tanh\!\left(\frac{a_1 v_0}{V_{lim1}}\right),\quad
   \tau_{lp1}\dot{\bar u}_1 = u_1 - \bar u_1,\quad
   \tau_{hp1}\dot z_1 = (\bar u_1 - z_1)(1 + 1000\,\mathrm{PRE}),\quad
   t_1 = \bar u_1 - z_1

with :math:`v_0 = V(INP) - V(INN)`, :math:`\tau = 1/(2\pi f)`, and the same
for stage 2 with input :math:`t_1` and output :math:`t_2`. PRE shortens the
high-pass 1000 times, as the precharge switches short Rb.

**Detector.** Each of the three taps (T0 = :math:`v_0`, T1 = :math:`t_1`,
T2 = :math:`t_2`) is a full-wave pair of followers in weak inversion onto a
hold capacitance with a constant sink:

.. math::

   C_{hold}\dot s_i = \frac{I_{sink,i}}{2}\left(e^{(t_i/2 - \Delta s_i)/n U_T}
   + e^{(-t_i/2 - \Delta s_i)/n U_T}\right) - I_{sink,i} - \frac{s_i - ENV}{R_{sum,i}},
   \qquad \Delta s_i = s_i - ENV_0

so each tap rests at :math:`ENV_0` with no carrier. The exponential is
continued linearly above 8 :math:`nU_T` so that a strong carrier stays
finite. The taps are summed through :math:`R_{sum,i}` into :math:`C_{filt}`
at ENV, and PRE shorts the summing resistors (100 µS).

**Mean path.** THR follows ENV through ``rt`` onto ``ct``, with ``rfast`` in
parallel while FAST is high. While PRET is high a buffer of ENV drives THR
through 100 µS, so THR's capacitor does not load ENV, as in hw_slicer.

**Peak path.** EA equals ENV. PK is a follower with a small sink onto ``cpk``:

.. math::

   C_{pk}\dot{PK} = I_{pk}\left(e^{(EA - PK)/n_{pk}U_T} - 1\right)

so PK rests at EA, follows a rise quickly and droops at :math:`I_{pk}/C_{pk}`.
PTIE ties PK to EA.

**Comparators.** Each comparator state :math:`y \in [-1, 1]` obeys

.. math::

   \tau_c\dot y = \tanh\!\left(\frac{d - X + (h/2)\,y}{w_c}\right) - y

with :math:`d = ENV - THR` for the mean path and :math:`d = EA - PK` with
:math:`X = -\Delta + h_p/2` for the peak path. Because :math:`h/2 \gg w_c`,
the state is bistable: it rises when d passes :math:`X + h/2` and falls when d
drops below :math:`X - h/2`. PRET and power-down hold both states low. DOUT is
:math:`V_{DD}\,\frac{1 + y_m}{2}\,\frac{1 + y_p}{2}\,(1 - \mathrm{PRET})`.

**Timing.** A timer counts milliseconds from EN. The reference runs after
``tref``, PRE ends at ``tpre`` and PRET at ``tpret``, and RDY is the
complement of PRET. An idle timer counts while DOUT is low and is reset within
``tdisarm`` while DOUT is high. PRE holds it armed, and ARMED is high once it
passes ``tidle_arm``. A window timer is held at zero until the reference runs
and while DOUT is high and ARMED, and FL is high for ``twindow`` after it is
released. FAST is FL or ARMED, and PTIE is PRET or ARMED, as in hw_pre.

Parameters
----------

model/extract.py runs four transistor decks at the bench's corner, two at a
time, and fits the follower slope on the model itself. The values below are
those at tt from the model_sens run of the whole run of commit 657166b (hw_core
from its extracted layout, the other blocks from their schematics).

================ ============= ===================================================
Parameter        tt            Set by
================ ============= ===================================================
a1, a2           10.38, 11.59  front_ac: gain at 125 kHz (T1/v0, T2/T1), referred
                               to mid-band through the two corners
fhp1, fhp2       11.0, 12.4    front_ac: lower -3 dB points
                 kHz
flp1, flp2       580 kHz,      front_ac: upper -3 dB points
                 1.04 MHz
vlim1, vlim2     1.03, 1.19 V  front_tran: T1 and T2 amplitude at 300 mV, where
                               both stages are switched fully
env0             356.1 mV      front_tran: ENV with no carrier
isink0 to        49.9, 49.9,   front_ac: the NB diode current times 1/2, 1/2
isink2           24.9 nA       and 1/4
rsum0 to rsum2   6.00, 6.00,   front_ac: the drawn res_xhigh_po alone at the
                 2.00 MΩ       corner
chold, cfilt     3.90, 7.98 pF front_ac: the drawn MIM capacitors alone at the
                               corner
nut              39.1 mV       fit: the model's ENV step against the transistors'
                               (front_tran) from 1 to 300 mV, golden-section search
x, h             8.54, 5.43 mV slicer: ENV - THR at the DOUT edges on 0.2 mV/µs
                               ramps
ct               25.2 pF       front_ac: the drawn MIM capacitor
rt               40.5 MΩ       slicer: decay of ENV - THR after a 40 mV step,
                               τ_t = 1.02 ms
rfast            13.5 MΩ       slicer: the same with FAST high, τ = 255 µs
delta, hp        19.1, 8.89 mV slicer: PK - EA at the POK edges on 0.5 mV/µs ramps
cpk              20.1 pF       front_ac: the drawn MIM capacitor
ipk              1.98 nA       slicer: PK's droop while EA is far below it
nupk             33.6 mV       slicer: how far PK trails EA 289 µs after a 150 mV
                               step
vcm0             775 mV        front_ac: VCM at the operating point
tref, tpre,      0.36, 55.5,   pre: NB, PRE and PRET against EN's rise
tpret            61.1 µs
twindow          1.08 ms       pre: FL after a DOUT rise while armed
tidle_arm        1.08 ms       pre: ARMED after DOUT falls
tdisarm          1.36 µs       pre: ARMED after DOUT rises
================ ============= ===================================================

The remaining parameters are fixed: ``cin`` 100 fF, ``rin`` 10 GΩ, ``rvcm``
170 kΩ (the VCM follower), ``ilisten`` 6 µA, ``tauc`` 2 µs, ``wc`` 0.2 mV and
``rout`` 10 kΩ.

Each fitted figure is checked against a plausible range, and the script fails
when a run fails, a figure is missing or out of range, an edge falls outside
its ramp, or the model's ENV step misses the transistors' by more than 15 %
rms. The table gives the ENV step at tt.

========== ============ =========
Amplitude  Transistors  Model
========== ============ =========
0.5 mV     2.60 mV      2.28 mV
1 mV       8.73 mV      8.45 mV
2 mV       27.9 mV      27.6 mV
3 mV       51.3 mV      50.4 mV
10 mV      186.7 mV     192.7 mV
30 mV      271.0 mV     308.9 mV
300 mV     381.3 mV     425.4 mV
========== ============ =========

Up to 10 mV the two agree within 4 % (12 % at 0.5 mV, where the step is
below the ripple), and from 30 mV up the model is 11 to 14 % high. The
cause of the high end is not found. In the transistors, the T2 and T1 holds
stop about 150 mV and 115 mV below the peak of their taps at 300 mV, and
replacing the model's linear continuation by a square law from 3 nU_T changed
the model's step by under 0.5 mV.

With the earlier 2 pF holds the extraction also ran at ss_cold and ff_hot,
where the ENV step missed by 7.2 % and 6.2 % rms, and it has not been rerun
there since. The fitted slope nU_T was 30.4 mV at ss_cold, 38.1 mV at tt
and 47.1 mV at ff_hot, close to proportional to absolute temperature, as a
follower in weak inversion should be.

Using the model
---------------

Build it with ``make model``. In a command bench, run

::

   python3 model/extract.py --out $SIGNOFF_DIR/hw_rx_model.spice

and include that file in your decks. The bench must list the cells hw_ref,
hw_core, hw_slicer and hw_pre, and signoff/homingwake.toml loads
build/model/hw_rx_model.osdi for every run through ``[spice] osdi``. Outside
signoff, load it with ``pre_osdi`` in the ``.control`` block. The script takes
about 35 s at tt on two cores.

Agreement with the transistors
------------------------------

The model_sens bench runs the burst deck (the four-bit burst after an idle
interval) on the model and on the transistors, and finds for each the lowest
amplitude at which toggles_ok is 1 and margin_mv is positive. It brackets the
model 6 dB wide from 2 mV, then brackets the transistors 1 dB wide around the
model's figure, and splits each bracket in three with two runs at a time.
Each figure is the geometric middle of its last bracket. At tt
(``make model-sens``, schematic with the extracted core) it gives:

================= ========= ==========================================
Figure            Value     Bracket
================= ========= ==========================================
sens_model_mv     1.6516    1.6508 to 1.6524 mV, 0.008 dB, 15 runs
sens_xtor_mv      1.6516    1.6411 to 1.6622 mV, 0.11 dB, 6 runs
delta_db          0.000     the transistor bracket bounds it by 0.06 dB
================= ========= ==========================================

The two middles coincide because the transistors' threshold fell in the middle
third of both splits. The locked row model_sens allows 1.5 dB. The run takes
about 4 minutes and 7 CPU minutes. Near threshold (the passing runs at
1.6602 mV on the model and 1.6622 mV on the transistors), ENV agrees within
1.1 mV from 500 to 1900 µs. ENV - THR differs by 0.73 mV in the median and by
up to 5.7 mV, at 1260 µs, just after the second on-run.

The row sens_model holds the model's figure to the 3 mV headline. It exists
because a slip in a block moves the model and the transistors together, so
model_sens alone cannot see it. The planted fault slicer_offset_length draws
the offset source of hw_slicer at L = 4 instead of 16. In a patched copy,
model_sens gave x = 30.6 mV, sens_model_mv = 3.4585 and
delta_db = 0.000, so sens_model failed and model_sens passed.

Records
-------

``make model-records`` reruns model_sens at tt for the parameters and then
sends the chain's 8-bit frame (payload 0xB4, benches/frame.py) through the
tank, the model and the logic in d_cosim (build/cosim/hw_logic_cosim.so),
judged by benches/measure.py chain. It writes three files to model/records/,
each headed by the command and commit that made it. amp_mv is the deck's EMF
setting and vtank_mv what arrived at the tank.

In that run the chain deck set its EMF with a fixed factor of 1.19, which
gave 3.49 mV on the model at amp_mv = 3, so read the records by vtank_mv.
The chain deck now takes its EMF from an AC run, and the records have not
been rerun since. The last run (model, tt, commit
c2aaf9e, with the 3.9 pF holds) gave:

=================== ================================================ ==================
File                Sweep                                            Bits recovered
=================== ================================================ ==================
amplitude.csv       amp_mv 1 to 1000 (vtank_mv 1.16 to 1171),        0 up to vtank_mv
                    125 kHz, 4 kbit/s                                1.74, 8 from 2.32
carrier.csv         120 to 130 kHz at amp_mv 3 and 300,              8 everywhere
                    4 kbit/s
bitrate.csv         3.8 to 4.2 kbit/s at amp_mv 3 and 300, 125 kHz   8 everywhere
=================== ================================================ ==================

Off tune, the tank's output at amp_mv = 3 falls to 2.13 mV at 120 kHz and
1.68 mV at 130 kHz, and the smallest margin is 4.81 mV at 130 kHz. The tank
output peaks between 124 and 125 kHz. The
bit-rate runs list no vtank_mv or margin_mv, because benches/measure.py times
its windows by the nominal half-bit. The records took about 3.6 minutes,
model_sens included, while other runs shared the machine.

Known limitations
-----------------

- Offsets and mismatch are not modelled, so the model stands for the nominal
  receiver at one corner.
- Supply voltage enters only through the output levels and the corner's own
  block runs. Temperature enters only through the block runs.
- The comparator delay ``tauc`` is fixed, not extracted.
- The hysteresis h is read on a 0.2 mV/µs ramp. The bench_slicer ramp of
  0.75 mV/µs gives 7.3 mV at tt, because the comparator's delay adds to it.
- EA is ENV itself. In hw_slicer it is a level-shifted copy, and the shift
  cancels against PK's.
- The large-signal ENV is 11 to 14 % high from 30 mV up.
- model_sens and the records have been run at tt only. The extraction alone
  has been run at ss_cold and ff_hot.
