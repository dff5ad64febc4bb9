Every row below but the start-up row was made with a fixed EMF factor and the slicer's earlier
offset source of one L=16 device. The burst rows carried about 3.0 mV at the tank (2.45 mV in the
Monte Carlo row), the first two burst rows and the chain row less (see the list of runs above).
The start-up row (t_ready_us) carried a true 3 mV on commit ef31caa.

.. list-table:: Worst-case distances
   :header-rows: 1

   * - Figure
     - Corner
     - f0
     - Bound
     - ‖g‖
     - β
     - Φ(β)
     - Largest terms
     - Command
   * - margin_mv
     - ss_cold (worst)
     - 4.435
     - ≥ 0
     - 3.715
     - 1.19
     - 0.8837
     - xrx.xref.xm6 vth (+2.03, 30 %), xrx.xslicer.xm10 vth (-1.54, 17 %), xrx.xslicer.xm9 vth (+1.49, 16 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners ss_cold --param amp_mv=2.45 --out wcd/results/mc/burst.margin_mv.ss_cold.amp2p45.json``
   * - margin_mv
     - tt
     - 11.25
     - ≥ 0
     - 5.372
     - 2.09
     - 0.9818
     - xrx.xref.xm7b vth (-2.22, 17 %), xrx.xref.xm7a vth (-2.06, 15 %), xrx.xref.xmbc vth (+1.87, 12 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners tt --out wcd/results/before/burst.margin_mv.tt.json``
   * - margin_mv
     - tt
     - 11.26
     - ≥ 0
     - 4.931
     - 2.28
     - 0.9888
     - xrx.xref.xmpb vth (-1.69, 12 %), xrx.xslicer.xm9 vth (-1.55, 10 %), xrx.xslicer.xm10 vth (+1.23, 6 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners tt --out wcd/results/after/burst.margin_mv.tt.json``
   * - margin_mv
     - ss_cold
     - 9.133
     - ≥ 0
     - 2.968
     - 3.08
     - 0.9990
     - xrx.xslicer.xm10 vth (-1.59, 29 %), xrx.xslicer.xm9 vth (-1.33, 20 %), xrx.xref.xm4 vth (-1.19, 16 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners ss_cold --out wcd/results/revised/burst.margin_mv.ss_cold.json``
   * - margin_mv
     - ss_cold
     - 8.901
     - ≥ 0
     - 2.71
     - 3.28
     - 0.9995
     - xrx.xslicer.xm10 vth (-1.54, 32 %), xrx.xref.xm4 vth (-1.32, 24 %), xrx.xslicer.xm9 vth (-1.15, 18 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners ss_cold,ff_hot --out wcd/results/hold3p9/burst.margin_mv.json``
   * - margin_mv
     - ff_hot
     - 14.11
     - ≥ 0
     - 2.969
     - 4.75
     - 1.0000
     - xrx.xslicer.xm9 vth (-1.25, 18 %), xrx.xslicer.xm2 vth (-1.06, 13 %), xrx.xslicer.xm4 vth (-1.05, 12 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners ss_cold,ff_hot --out wcd/results/hold3p9/burst.margin_mv.json``
   * - margin_mv
     - ff_hot
     - 13.9
     - ≥ 0
     - 2.69
     - 5.17
     - 1.0000
     - xrx.xslicer.xm3 vth (+1.22, 21 %), xrx.xslicer.xm8 vth (+1.17, 19 %), xrx.xslicer.xm1 vth (+1.03, 15 %)
     - ``python3 -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners ff_hot --out wcd/results/revised/burst.margin_mv.ff_hot.json``
   * - margin_mv
     - tt (worst)
     - 5.478
     - ≥ 0
     - 75.14
     - 0.07
     - 0.5291
     - xrx.xcore.xgain.xrl1n body (+6.22, 1 %), xrx.xcore.xdet.xf1p vth (+6.21, 1 %), xrx.xref.xm6 vth (+6.21, 1 %)
     - ``python3 -m wcd run --bench benches/chain.spice --figure margin_mv --min 0 --corners tt --out wcd/results/after/chain.margin_mv.tt.json``
   * - t_ready_us
     - ss_cold (worst)
     - 121
     - ≤ 150
     - 12.36
     - 2.35
     - 0.9905
     - xrx.xref.xm6 vth (-6.26, 26 %), xrx.xref.xm4 vth (+5.6, 21 %), xrx.xslicer.xm9 vth (-4.54, 14 %)
     - ``python3 -m wcd run --bench benches/startup.spice --figure t_ready_us --max 150 --corners ss_cold --out wcd/results/ready/startup.t_ready_us.ss_cold.json``
