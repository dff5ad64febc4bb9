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

Every bench runs and prints every figure at the three crossings. The figures below are from
the run named under Results (schematic, hw_core extracted).

**Front end.** bench_front feeds NB from a fixed 100 nA, so its gains follow the load
resistors alone: env_step_mv is 18.7 mV at ff_hot_lowv and 19.1 mV at the regular ff_hot,
against 47.5 mV at ff_hot_rhigh. The low supply changes nothing. In the receiver, hw_ref's
current rises as the resistors fall (bench_ref gives 0.163 uA at ff_hot_lowv and 0.174 uA at
ff_hot against 0.122 uA at tt), and the chain at ff_hot gives a step near 60 mV at 3 mV. The
chain itself was not run at the crossings. The ripple stays under 1.6 mV at every corner.

**Slicer.** The offset, hysteresis and delta stay within the spread of the regular corners,
and the supply current is 1.6 uA to 1.8 uA everywhere. The first sweep found the peak
comparator's output between the rails at 1.98 V and 105 C, with 8.5 uA in the slicer. Its
loads were widened to 8/6 low-Vt devices and the bench's mean-path ramps moved to 0.45 V, the
idle ENV of ff_hot, before this run.

**Precharge timing.** The phases come in order at every corner. With the bench's fixed NB the
timers follow the capacitor corner alone, so the window is 741 us at ss_cold_rlow and 1470 us
at ff_hot_rhigh, and the idle timer re-arms 0.8 ms to 1.3 ms after the last DOUT fall. At
1.98 V and 105 C the block leaks about 0.45 uA while listening, from its minimum-length logic.

**Reference.** VB and VCM agree to within a few nanovolts at every corner. The reference
current at the crossings (0.113 uA to 0.163 uA) lies inside the range of the regular corners,
and the start-up takes 6.8 us to 7.9 us, well within the specification's 50 us.

Results
-------

.. crossings table: written by tools/crossings_table.py

These runs were made by ``make crossings`` on commit ad38e04. It runs these two commands for
each bench, the first at the crossings and the second at the regular corners:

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

===========  ============  ===========  ============  ==========  ==========  ==========
Figure       ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt          ss_cold     ff_hot
===========  ============  ===========  ============  ==========  ==========  ==========
env_step_mv  45.39         18.69        47.53         49.65       94.88       19.09
ripple_mv    1.503         0.7055       0.8521        1.163       1.43        0.7192
vtank_mv     2.948         2.951        2.949         2.944       2.948       2.943
gain1        9.625         7.753        10.26         10.15       12.66       7.834
gain2        10.55         8.677        11.36         11.12       13.41       8.702
env_idle     0.2649        0.4497       0.4518        0.3532      0.2649      0.452
env_off      0.2655        0.45         0.4523        0.3537      0.2659      0.4522
idd          -5.343e-06    -5.792e-06   -5.892e-06    -5.647e-06  -5.342e-06  -5.893e-06
===========  ============  ===========  ============  ==========  ==========  ==========

bench_slicer
~~~~~~~~~~~~

Cells simulated at the crossings: hw_slicer (schematic). At the regular corners: hw_slicer
(schematic).

===========  ============  ===========  ============  =====  =======  ======
Figure       ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt     ss_cold  ff_hot
===========  ============  ===========  ============  =====  =======  ======
x_mv         7.01          10.17        11.05         8.425  6.981    11.05
h_mv         6.494         7.669        7.576         7.267  6.579    7.548
delta_mv     20.99         18.31        15.59         18.74  21.01    15.53
hp_mv        8.335         9.015        8.041         8.521  8.357    7.986
i_slicer_ua  1.604         1.731        1.83          1.729  1.604    1.83
===========  ============  ===========  ============  =====  =======  ======

bench_pre
~~~~~~~~~

Cells simulated at the crossings: hw_pre (schematic). At the regular corners: hw_pre
(schematic).

=============  ============  ===========  ============  =====  =======  ======
Figure         ss_cold_rlow  ff_hot_lowv  ff_hot_rhigh  tt     ss_cold  ff_hot
=============  ============  ===========  ============  =====  =======  ======
pre_us         68.72         71.56        104           80.91  83.75    84.61
pret_us        73.21         76.89        115.1         86.48  89.33    93.66
ptie_off_us    202           201.5        201.1         201.2  202.4    200.8
window_us      740.5         963          1470          1090   932      1167
fast_off_ms    0.7415        0.964        1.471         1.091  0.933    1.168
rearm_at_ms    2.049         2.269        2.769         2.398  2.238    2.469
window2_at_ms  3.3           3.3          3.3           3.3    3.3      3.3
window2_us     728.9         951          1459          1078   920.4    1155
i_static_na    0.04646       252.7        456.6         1.518  0.04646  456.6
=============  ============  ===========  ============  =====  =======  ======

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
