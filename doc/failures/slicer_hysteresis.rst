Slicer hysteresis
=================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

With diode loads and cross-coupled devices 1.1 times wider, the slicer's trip
points came out at +26.6 and -2.8 mV (h = 29 mV) in a slow-ramp run at tt,
against about 5 mV intended. In weak inversion a cross-coupled ratio of about
1.02 would give 5 mV, which is below the load pair's own current mismatch
(about 1.4 % per sigma), so h would be set by mismatch.

The hysteresis now comes from a reference current that is switched into the
ENV side while DOUT is low, beside the fixed offset current. Both are set by
current ratios, so both track absolute temperature. The run after the change
gave X = 8.1 mV and h = 5.5 mV at tt, 6.5 and 5.0 mV at ss_cold, and 13.3
and 3.7 mV at ff_hot with a fixed bench bias of 100 nA.
