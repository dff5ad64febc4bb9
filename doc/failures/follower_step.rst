Detector step at 3 mV
=====================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

The first detector run at tt gave an ENV step of 32 mV at 3 mV against the
40 mV budget, with 4.8 mV of ripple. The hold capacitors were 0.4 pF, so each
follower drooped about 0.5 V between half-cycles and did not hold the peak,
and the follower bodies on VSS scaled the source movement by 1/n.

The hold capacitors are now 2 pF, the T2 sink is a quarter unit (25 nA), and
the followers sit in their own p-well with the body on the source. With the
loads raised to 600 kohm for a stage gain near 12 the step is 77 mV at tt
with 3.1 mV of ripple. At ff_hot the step is still only 27 mV (bench_front
with a fixed 100 nA bias), which is open.
