ENV ripple at ff_hot
====================

Every figure here is from the schematic (transistors, estimated wire loads), in the chain at the end of the sync carrier.

At ff_hot the follower sinks carry 1.45 times their tt current, so the hold
capacitors droop faster between half-cycles. With the 4 pF filter ENV rippled
by 4.2 mV peak-to-peak at 3 mV and 9.3 mV at 300 mV, against the 3 mV budget
and hysteresis of 4 to 7 mV. The filter capacitor is now 8 pF (about 10 us
with the 1.2 Mohm network), which gives 2.4 mV at 3 mV and 5.3 mV at 300 mV.
The 300 mV figure is still above the budget, and it is listed.

On the extracted core the chain gives 2.19 mV at 3 mV and 4.63 mV at
300 mV (signoff run on commit 73d71e7). The ripple is set by the hold
capacitors. Each follower's sink discharges its 2 pF hold by I·T/C, about
0.1 V at tt and 0.15 V at ff_hot in the 4 us between half-cycles, because
the sinks were sized for the envelope's fall and the holds for area. The
plan's rule for the hold (C at least I·4 us/10 mV) asks for about 20 pF at
the same sink current. The summing filter then takes the 250 kHz sawtooth
down by about ωτ = 15. At 300 mV every tap recharges fully on each
half-cycle, so the whole sawtooth reaches ENV, while at 3 mV the taps
follow only their peaks. Meeting 3 mV at 300 mV needs the filter at about
13 pF or the three holds at about 3.3 pF each (about 5 or 4 pF more MIM on the drawn
core), or lower sinks, which slow ENV's fall in the carrier-off half-bits
that the 300 mV rows depend on. None of these has been tried yet.
