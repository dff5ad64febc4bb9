Block benches at the range crossings
====================================

The regular corners of homingwake move the passives with the transistors, so ss_cold has
resistors and capacitors high and ff_hot has them low. The specification's ranges also allow
the crossings, where the passives or the supply sit at the other extreme. Each block's
shortest bench is run once at three of them: slow and cold with the passives low, fast and hot
at the low supply, and fast and hot at the high supply with the passives high. The same
benches are run at the regular corners beside them.

Every bench except bench_ref and refstart feeds NB from a fixed 100 nA source in place of
hw_ref. Because R_ref in hw_ref is the same res_high_po as the gain loads, the reference
current in the chain moves against the resistor corner, and the block benches do not show
that.

Running the sweep
-----------------

You run the sweep with ``make crossings``. It draws hw_core, runs the five benches
one after another on three cores, and rewrites the tables under Results with
``tools/crossings_table.py``. A whole sweep takes about 2.5 minutes.

The configuration ``sweeps/crossings.toml`` is kept outside ``signoff/`` because CI runs every
configuration there. It holds no rows, so nothing in this sweep gates the sign-off. The
figures are read against the expectations below. A figure that a run did not print, or any
figure of a failed run, is shown as "missing" and makes the script exit non-zero.

============ ==============================================================================
Bench        Expected at every corner
============ ==============================================================================
bench_front  env_step_mv at least 40 mV, ripple_mv near or under 3 mV
bench_slicer x_mv, h_mv, delta_mv and hp_mv positive and of the order of the regular
             corners, i_slicer_ua near 2 uA
bench_pre    pre_us below pret_us, window_us near 1 ms, and a second window after the re-arm
bench_ref    v_vb and v_vcm close together
refstart     t_start_us within the specification's 50 us
============ ==============================================================================

Findings
--------

Three blocks miss an expectation at a crossing. hw_ref meets every one.

============ ============ ================================== =======================
Bench        Crossing     Missed                             Also at a regular corner
============ ============ ================================== =======================
bench_front  ff_hot_lowv  env_step_mv 18.7 mV, under 40 mV   ff_hot, 19.1 mV
bench_slicer ff_hot_rhigh x_mv 73 mV, h_mv -80 mV            no, but see below
bench_slicer ff_hot_rhigh i_slicer_ua 8.5 uA                 ff_hot, 8.5 uA
bench_pre    ff_hot_rhigh no second window, the run failed   no
============ ============ ================================== =======================

**Front end.** The small envelope step at ff_hot_lowv is not caused by the low supply. The
regular ff_hot has the same resistors and gives 19.1 mV, while ff_hot_rhigh gives 47.5 mV.
Both gain stages follow their load resistors, with gain1 at 7.8 with resistors low against
10.3 with resistors high, both fast and at 105 C. This is expected from the fixed NB of the
bench. In the chain, hw_ref's current rises as the resistors fall (0.163 uA at ff_hot_lowv and
0.174 uA at ff_hot in bench_ref, against 0.122 uA at tt), which should cancel most of the
loss. The chain was not run at the crossings. ss_cold_rlow gives 45.4 mV, half of the 94.9 mV
of ss_cold for the same reason. The ripple stays under 1.6 mV at every corner.

**Slicer, mean path.** At ff_hot_rhigh the two mean-path figures cannot be read as offset and
hysteresis. The bench takes the first DOUT rise and fall as the mean path's trips, but DOUT
never rose during the mean-path ramps. To find the cause, the bench_slicer decks of ff_hot,
ff_hot_lowv and ff_hot_rhigh were run again with the slicer's inner nodes saved (schematic,
outside ``make crossings``). While PTIE ties PK to EA, the peak comparator's output OP rests
between the rails at 1.98 V, fast and 105 C (0.54 V to 0.90 V from 80 us to 300 us at
ff_hot_rhigh). The output NOR then holds DOUT below 0.3 V although the mean path has tripped
(O at 0.10 V at 130 us). The first DOUT edges are the peak-path step at 305 us and the ENV fall
at 979 us, and x_mv and h_mv are ENV - THR at those two edges. At ff_hot_lowv OP stays between
0.23 V and 0.34 V and POK stays high, so the low supply is not affected. Note that at the
regular ff_hot OP rests in the same range and DOUT rose only at 156 us, once ENV had begun to
fall. The x_mv and h_mv of ff_hot (14.5 mV and 8.0 mV) are therefore not clean mean-path trips
either.

**Slicer, supply current.** The same mid-rail OP accounts for i_slicer_ua of 8.5 uA at both
corners with 1.98 V and 105 C, against 1.6 uA to 1.8 uA everywhere else. In the window that
the bench averages (60 us to 75 us) OP is at 0.88 V and POK at 0.19 V, so the POK inverter
conducts from VDD to VSS. Its nfet carries 6.6 uA there at ff_hot_rhigh in the same kind of
rerun, which is most of the excess. delta_mv and hp_mv stay positive at every crossing
(14.5 mV at ff_hot_rhigh, 15.0 mV at ff_hot).

**Precharge timing.** At ss_cold_rlow and ff_hot_lowv the phases come in order, PRET ends
4.5 us to 5.3 us after PRE, and the second window opens at the 2.5 ms DOUT rise. At
ff_hot_rhigh the second window never opened, so signoff voided the run and every figure is
missing. Its run log (build/crossings/bench_pre at ff_hot_rhigh) still prints the first
figures, with window_us at 1470 us and the re-arm at 4.07 ms. Every timer of hw_pre is one NB unit into a MIM capacitor, and the bench's NB is
fixed, so the timers scale with the capacitor corner alone. The window is 1.26 times longer
with capacitors high than with capacitors low at the same process (1470 us against 1167 us at
ff_hot, and 932 us at ss_cold against 740 us at ss_cold_rlow). The idle timer grows by the
same factor. At ff_hot it re-armed 1.14 ms after the last DOUT fall, and at ff_hot_rhigh
1.44 ms after. The bench's DOUT rise at 2.5 ms comes 1.18 ms into the silence, before the
timer has re-armed, so no second window opens. The window at ff_hot_rhigh is 47 % over 1 ms,
and the one at ss_cold_rlow is 26 % under it. In the chain, hw_ref gives 0.131 uA at
ff_hot_rhigh (bench_ref), which would shorten these timers by about a quarter. That was not
run here.

**Reference.** VB and VCM agree to within a few nanovolts at every corner. The reference
current at the crossings (0.113 uA to 0.163 uA) lies inside the range of the regular corners,
and the start-up takes 6.8 us to 7.9 us, well within the specification's 50 us.

Results
-------

.. crossings table: written by tools/crossings_table.py

These runs were made by ``make crossings`` on commit 0ace539, with these files not yet
committed: sweeps/crossings.toml. It runs these two commands for each bench, the first at
the crossings and the second at the regular corners:

::

   signoff sim sweeps/crossings.toml BENCH -j 3 --out build/crossings/BENCH
   signoff sim signoff/homingwake.toml BENCH -j 3 --out build/crossings/regular_BENCH

Every figure comes from the schematic except those of hw_core, which is simulated from its
layout as extracted by Magic (capacitance only). The log of each run is
``build/crossings/FOLDER/spec/BENCH/CORNER/run.log``.

============  =======  ======  ===========  =========  ==========
Corner        Process  VDD     Temperature  Resistors  Capacitors
============  =======  ======  ===========  =========  ==========
ss_cold_rlow  ss       1.62 V  -40 C        low        low
ff_hot_lowv   ff       1.62 V  105 C        low        low
ff_hot_rhigh  ff       1.98 V  105 C        high       high
tt            tt       1.8 V   27 C         typical    typical
ss_cold       ss       1.62 V  -40 C        high       high
ff_hot        ff       1.98 V  105 C        low        low
============  =======  ======  ===========  =========  ==========

bench_front
~~~~~~~~~~~

Cells simulated at the crossings: hw_core (extracted by Magic), hw_slicer (schematic). At
the regular corners: hw_core (extracted by Magic), hw_slicer (schematic).

===========  ============  ===========  ============  ==========  =========  ==========
Figure       ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt          ss_cold    ff_hot
===========  ============  ===========  ============  ==========  =========  ==========
env_step_mv  45.4          18.7         47.54         49.66       94.88      19.09
ripple_mv    1.524         0.7043       0.8684        1.156       1.432      0.719
vtank_mv     2.949         2.945        2.945         2.95        2.948      2.942
gain1        9.645         7.784        10.28         10.14       12.67      7.836
gain2        10.53         8.66         11.34         11.13       13.43      8.703
env_idle     0.2649        0.4497       0.4518        0.3532      0.2649     0.452
env_off      0.2655        0.45         0.4523        0.3537      0.2659     0.4522
idd          -5.341e-06    -5.798e-06   -5.898e-06    -5.646e-06  -5.34e-06  -5.898e-06
===========  ============  ===========  ============  ==========  =========  ==========

bench_slicer
~~~~~~~~~~~~

Cells simulated at the crossings: hw_slicer (schematic). At the regular corners: hw_slicer
(schematic).

===========  ============  ===========  ============  =====  =======  ======
Figure       ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt     ss_cold  ff_hot
===========  ============  ===========  ============  =====  =======  ======
x_mv         7             12.83        73.28         8.431  6.969    14.52
h_mv         6.469         8.464        -79.63        7.267  6.557    8.008
delta_mv     20.98         17.92        14.46         18.81  21.01    15
hp_mv        20.98         17.92        14.47         18.81  21.01    15
i_slicer_ua  1.604         1.761        8.521         1.728  1.604    8.521
===========  ============  ===========  ============  =====  =======  ======

bench_pre
~~~~~~~~~

Cells simulated at the crossings: hw_pre (schematic). At the regular corners: hw_pre
(schematic).

=============  ============  ===========  ============  =====  =======  ======
Figure         ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt     ss_cold  ff_hot
=============  ============  ===========  ============  =====  =======  ======
pre_us         68.72         71.56        missing       80.91  83.75    84.61
pret_us        73.21         76.89        missing       86.48  89.33    93.66
ptie_off_us    202           201.5        missing       201.2  202.4    200.8
window_us      740.5         963          missing       1090   932      1167
fast_off_ms    0.7415        0.964        missing       1.091  0.933    1.168
rearm_at_ms    2.049         2.269        missing       2.398  2.238    2.469
window2_at_ms  2.5           2.5          missing       2.5    2.5      2.5
window2_us     728.9         951          missing       1079   920.4    1155
i_static_na    0.04648       252.7        missing       1.519  0.0465   456.6
=============  ============  ===========  ============  =====  =======  ======

* The run in build/crossings/bench_pre at ff_hot_rhigh failed, so its figures are missing:
  signoff sim reports that the measure t_window2, t_window2_off found nothing, and other
  figures rest on it.

bench_ref
~~~~~~~~~

Cells simulated at the crossings: hw_ref (schematic). At the regular corners: hw_ref
(schematic).

============  ============  ===========  ============  ==========  ==========  ==========
Figure        ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt          ss_cold     ff_hot
============  ============  ===========  ============  ==========  ==========  ==========
i_ref_ua      0.1126        0.1627       0.1312        0.1217      0.08447     0.1738
i_tail_ua     2.855         3.563        2.869         2.849       2.149       3.804
v_vb          0.782         0.7774       0.777         0.7752      0.7713      0.7916
v_vcm         0.782         0.7774       0.777         0.7752      0.7713      0.7916
vb_vcm_mv     -4.486e-08    -1.054e-09   -5.529e-06    -6.761e-08  -6.713e-06  -1.681e-08
i_total_ua    1.032         1.563        1.203         1.115       0.7702      1.606
i_pd_na       0.02508       3.866        3.991         0.06231     0.02508     4.027
vb_early_mv   -4.906        -3.748       -22.15        -11.88      -21.69      -4.313
vcm_early_mv  -0.0002976    -0.0002877   0.005516      -9.386e-05  0.0006191   -0.0003256
cpl_mv        1.551e-09     1.019e-08    6.54e-06      1.244e-08   7.486e-06   9.733e-09
============  ============  ===========  ============  ==========  ==========  ==========

refstart
~~~~~~~~

Cells simulated at the crossings: hw_ref (schematic). At the regular corners: hw_ref
(schematic).

==========  ============  ===========  ============  ======  =======  ======
Figure      ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt      ss_cold  ff_hot
==========  ============  ===========  ============  ======  =======  ======
loop_gain   0.3359        0.3258       0.3184        0.3266  0.3342   0.3205
t_start_us  7.42          6.8          7.88          7.48    9.14     6.32
i_ref_ua    0.1126        0.1627       0.1312        0.1217  0.08447  0.1738
==========  ============  ===========  ============  ======  =======  ======

.. end of crossings table
