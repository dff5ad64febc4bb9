hw_ref current reference
========================

hw_ref is a weak-inversion beta multiplier with K = 8. M1 (40/2) is the diode,
M2 (320/2) carries the same current with R_ref in its source, and a PMOS mirror
of 4/8 units closes the loop. Because the bulk of M2 is tied to VSS, the current
is close to UT·ln(K)/R_ref. In the kit's models it comes out about 1.2 times
higher (see Known limitations). R_ref
is four res_high_po units (w = 1 µm, l = 500 µm, 163 kΩ each), so the unit
current is 100 nA at tt. It is PTAT over R, so it will fall to 69 nA at ss_cold
and rise to 145 nA at ff_hot, and every tail in the chain scales with it.

The block also provides two bias voltages at about VGS + 0.25 V. VB biases the
AC-coupled inputs of the second stage and the detector, and VCM biases the centre
tap of the coil. Each comes from an NMOS source follower, so both charge their
loads without a precharge boost.

Ports
-----

====== ========= =========================================================
Port   Direction Function
====== ========= =========================================================
VDD    supply    1.62 V to 1.98 V
VSS    supply    ground and substrate
EN     input     1.8 V logic, high to run, low for power-down
NB     output    gate and drain of the 4/2 NMOS diode that carries the unit
VB     output    coupling bias, VGS + 0.26 V at tt
VCM    output    centre-tap bias, identical to VB
====== ========= =========================================================

Using NB
--------

NB is the gate of a 4/2 nfet_01v8 diode that carries exactly one unit. You copy
it with nfet_01v8 at L = 2 µm. Note two properties of this device at 25 nA/µm
that affect the accuracy of your copy:

- The drain current rises by about 17 % per volt of drain voltage above the
  diode's own 0.5 V, because gm/gds is only about 150 in weak inversion.
  A 4/2 copy at VDS = 1.8 V draws 122 nA, not 100 nA.
- pfet_01v8 and nfet_01v8 do not scale with W. A single 80/2 device draws
  about 18 % more per µm than the 4/2 diode. To get an exact ratio, repeat the
  4/2 unit as separate instances. A single 80/2 tail at VDS = 1.8 V draws
  2.86 µA instead of 2 µA.

Inside the block every ratio is built from repeated units for this reason.

VB and VCM legs
---------------

Each leg feeds two PMOS units (200 nA) into a stack of three parts: a
diode-connected nfet_01v8_lvt 4/1, eight resistor units and a 4/1 diode. The
4/1 diode has the current density of the gain stages' 40/1 input devices at
1 µA, so the legs track their VGS over process and temperature, and the
resistor drop is PTAT. The top of the stack (VBI, VCI) drives an
nfet_01v8_lvt 4/1 source follower sunk by two NB units, whose source is VB
(VCM). The follower and the diode at the top of the stack carry the same
current density at the same source voltage, so VB equals the node between
that diode and the resistors. The output resistance is about 170 kΩ instead
of the bare leg's 1.5 MΩ.

Start-up and power-down
-----------------------

While EN is low, PG is pulled to VDD, G1 and NB are pulled to VSS, and the
node KICK is precharged to VDD. When EN rises, a 0.42/8 injector driven by KICK
pulls PG down. As soon as M1 conducts, a sense device discharges KICK. Nothing
recharges KICK afterwards, so the start-up leg draws no static current. A 50 fF
MIM capacitor from VDD to KICK starts the loop when the supply ramps with EN
already high. With EN tied to a supply that ramps in 10 µs, the current is
within 5 % 8 to 11 µs after EN passes half supply. Without the capacitor the
loop does not start at ss_cold.

The loop overshoots briefly while it starts. To keep that from reaching the
coupling, hold and threshold nodes, VB and VCM are held at VSS until the node
STRT falls. STRT is precharged while EN is low and discharged by one NB unit
into 2 pF, so the clamps let go 12 to 23 us after the loop starts (STRT
below 0.4 V 16 us after an enable at tt, 23 us at ss_cold and 12 us at
ff_hot, read from the startup bench's waveforms on commit 904ff42 with the
extracted core). The 2 pF returns to VDD, so a supply that
ramps with EN already high carries STRT up with it and the clamps hold
through that start as well. The follower gates VBI and VCI are held with
them, and VB and VCM each carry 2 pF to VSS against kicks from the rest of
the chain. With EN tied high and supply ramps of 10 to 250 us, VB rose at
most 27 mV above its final value at tt, ss_cold and ff_hot (startup bench
with ``--at ramp=1``, commit 4cd8b78, waveforms read from each run).

Note that the block does not restart by itself if the loop is lost while EN
stays high, for example after a deep supply dip. Toggle EN to restart it.

The loop gain at the operating point is 0.32 to 0.33, below 1, so the operating
point is stable. The refstart testbench computes it from the simulator's small-signal
parameters with the loop cut at the gate of M2. An AC run with the loop cut at
the same point gives 0.323 at tt against 0.325 from the formula.

Results
-------

Schematic with wire loads, from ngspice runs of benches/bench_ref.spice and
benches/refstart.spice at the three corners, on the commit that added the
followers. vb_early_mv is VB 40 µs after enable against its listening value,
with the four coupling nodes charged through their 5 MΩ Rb, because the bench
has no PRE switches.

================================= ======== ======== ========
Figure                            tt       ss_cold  ff_hot
================================= ======== ======== ========
4/2 copy at 1.8 V, i_ref_ua       0.122    0.084    0.174
80/2 tail at 1.8 V, i_tail_ua     2.85     2.15     3.80
v_vb (V)                          0.775    0.771    0.792
vb_vcm_mv                         0.00     0.00     0.00
Listening current, i_total_ua     1.11     0.77     1.61
vb_early_mv                       −11.9    −21.7    −4.3
Power-down current, i_pd_na       0.06     0.03     4.0
Start-up, t_start_us              7.5      9.1      6.3
loop_gain                         0.327    0.334    0.320
================================= ======== ======== ========

The four res_xhigh_po coupling nodes in bench_ref settle to VB within 0.005 mV
at every corner (figure cpl_mv), so no false operating point was seen there.

Known limitations
-----------------

- The followers add 0.4 µA to the listening current.
- VB and VCM match only as well as their devices do. No mismatch run has been
  made on this block.
- The unit current is not exactly UT·ln(K)/R_ref. The product I·R_ref is
  1.21 times UT·ln(K) at tt (65 mV), 1.18 times at ss_cold and 1.23 times at
  ff_hot. A stage biased from NB therefore has a gain of a resistor ratio times
  this factor divided by the slope factor of its own input pair, which you
  should check in the gain stage testbenches.
