300 mV against 3 mV on one threshold time constant
==================================================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

At 300 mV the second stage stays clipped through a 125 us carrier-off
half-bit, and the tank decays by only 0.17 dB/us, so ENV falls in a slow
straight line through the half-bit and rises again within about 20 us. In
the chain at tt ENV fell from 0.755 V to 0.645 V in the off half-bit from
2050 to 2175 us while THR, the mean of ENV, sat at 0.665 V. DOUT was low for
about 25 us and the decoder, which drops runs under 30.5 us, found no bits.
The same shape showed at ss_cold and ff_hot. The mean of such a wave always
lies deep below its top, so moving tau_t between 0.5 and 1 ms traded the
300 mV row against the 3 mV sync hold and met neither at every corner.

The slicer now has a second comparator, the peak path. PK holds the peak of
a follower copy of ENV and droops by about 0.13 mV/us, and DOUT is high only
while ENV is also above PK less a step delta of about 20 mV. In every
carrier-off half-bit at 300 mV ENV falls below PK - delta within about 40 us,
so the low run lasts 57 us or more at every corner (chain, 300 mV, payload
0xB4), and the chain recovers 8 of 8 bits at tt, ss_cold and ff_hot. At 3 mV
the ENV step is larger than delta, so the mean path decides every edge there.
