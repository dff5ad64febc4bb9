PMOS mirror ratios
==================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

The first slicer run latched at ENV - THR = 43 mV instead of the 9 mV
designed. The operating point showed 74 nA from the 1 um wide offset source,
where a quarter of a 4 um diode's 100 nA was intended, and 161 nA from an
8 um tail that should have given 200 nA. A 1 um pfet_01v8 carries about three
times its share, and wide and narrow devices fall in different model bins.

Every PMOS ratio in the slicer now repeats the 4/4 diode (tail m=4) or divides
by length (4/16 and 4/24), and the gain stages' tails use 20 copies of the
NB unit rather than one 80 um device, which ran 18 % high.
