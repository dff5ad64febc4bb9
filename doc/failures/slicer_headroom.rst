Peak comparator headroom and hysteresis leakage at ff_hot
=========================================================

Every figure here is from the schematic (transistors, estimated wire loads), in bench_slicer.

The first peak comparator drew 12.5 uA at ff_hot with ENV at 0.35 V. Its
output sat at 0.7 V, between the rails, and the inverter behind it conducted.
EA sat only about 50 mV above ENV, so the common source of the PMOS pair came
within 60 mV of its diode loads and the pair left saturation. A regular-Vt
level shifter lifted EA by 0.6 V instead and pushed the pair's tail out of
saturation at ss_cold with ENV at 0.6 V. The level shifter is low-Vt again,
and the comparator's diode loads and mirrors are low-Vt, which gives the pair
more than 0.2 V of drain headroom at both corners. The slicer draws 2.8 uA
at ff_hot.

At ff_hot the 0.42/0.15 PMOS switches that steer the hysteresis currents
leaked most of those currents while off, so the peak path's hysteresis
measured -2 mV and the mean path's 4.2 mV. Both switches are 0.42/1 now,
which gives 4.2 and 7.4 mV there.
