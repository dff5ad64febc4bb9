Slicer edge timing in the chain
===============================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

The distance analysis of the chain margin at tt (303 runs, reltol 3e-4) gave
a nominal margin of 5.48 mV, while 280 of the 302 runs with one parameter
moved by one sigma gave between 7.5 and 11.7 mV, whatever the device. The
nominal run's smallest margin comes from the carrier run from 2175 to 2425 us,
whose DOUT rise came at 2266 us. The same rise came at 2247 us with one
resistor moved by one sigma. The trip of ENV - THR read at the edge, and
with it the margin, moves by several millivolts between nearly equal runs, so
the chain margin is not smooth at this operating point and a finite-difference
gradient of it is not a distance.

The cause has not been found yet. ENV rises at about 0.3 mV/us through the
trip at 3 mV with about 2 mV of 250 kHz ripple, and the comparator's output
node slews at about 100 nA, so the edge may fall on different ripple cycles.
The chain's β is kept in the table as a record and is not used. Finding the
cause is listed in signoff/pending.
