Resizing the reference from the distance table
==============================================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

The distance analysis of the burst margin at tt put about 70 % of the
squared gradient on the VB leg sources, the PRE boost bias chain and the
slicer's second-stage mirror. A first resize enlarged only those devices.
bench_ref then showed VB at 0.653 V instead of 0.773 V and VB during PRE
37 mV below VB at tt (162 mV at ss_cold), because each resized device no
longer had the geometry of the unit it copies.

The resize now changes every PG-gated device together (2/4 to 4/8), the
self-cascode devices together (0.42/8 to 0.84/16) and the PB diode with its
boost sources (20/4 to 40/8), so each mirror still compares identical
devices. VB is 0.772 V again. Doubling the slicer's M9 and M10 was reverted,
because their 1 pF on N9 slowed every DOUT edge by about 10 us and doubled
run_error_us in the tt chain.
