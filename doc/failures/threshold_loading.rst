Threshold network loading ENV
=============================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

With R_t at 10 Mohm and the FAST shunt at 1.43 Mohm, the threshold network
loaded the detector's 1.2 Mohm output. During the FAST window every ENV step
was roughly halved, and after PRE ENV crept up by 15 mV while THR lagged, so
DOUT toggled with no carrier.

The threshold resistors are now 40 Mohm (R_t) and 13.3 Mohm (FAST), above ten
times the detector's output resistance, with 25 pF for tau_t = 1 ms. The T2
follower pair was halved in width so that every tap runs at the same current
density with and without the PRE shorts, and PRE was lengthened to about
70 us, so that ENV no longer moves when PRE releases it.
