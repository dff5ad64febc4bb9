ENV ripple at ff_hot
====================

Every figure here is from the schematic (transistors, estimated wire loads), in the chain at the end of the sync carrier.

At ff_hot the follower sinks carry 1.45 times their tt current, so the hold
capacitors droop faster between half-cycles. With the 4 pF filter ENV rippled
by 4.2 mV peak-to-peak at 3 mV and 9.3 mV at 300 mV, against the 3 mV budget
and hysteresis of 4 to 7 mV. The filter capacitor is now 8 pF (about 10 us
with the 1.2 Mohm network), which gives 2.4 mV at 3 mV and 5.3 mV at 300 mV.
The 300 mV figure is still above the budget, and it is listed.
