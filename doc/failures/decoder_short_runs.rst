Decoder and short runs
======================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

The first decoder sampled DIN once a clock and accepted a level after two
equal samples. The decoder testbench ended at 3142 passed and 581 failed. With
70 us of duty distortion a one half-bit run lasts 55 us, which is 1.8 clocks,
so the filter dropped it about one time in five, and a 25 us glitch could
give the same single sample. The 300 mV chain run at tt showed the same case:
a 52 us carrier-off run right after the sync.

DIN is now sampled on both clock edges and a level is accepted after three
equal half-clock samples, so every run of 46 us or more is kept and every
glitch under 30.5 us is dropped.
