DOUT through the sync carrier
=============================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

With tau_t = 0.5 ms and the threshold network at 40 Mohm and 12.5 pF, the
3 mV chain at tt gave no bits. THR caught up with ENV during the sync's
375 us carrier run, DOUT fell 130 us early, and the falling interval across
the sync read 5 half-bits instead of 6, so no sync was found.

DOUT stays high through an on-run of length T while half the step times
exp(-T/tau_t) exceeds X + h/2. With a 51 mV step and 10.8 mV for X + h/2 at
tt, a 500 us run (the sync merged with a leading 0) needs tau_t above about
0.55 ms. tau_t is now 1 ms and FAST shunts it to 1/4. The 3 mV chain at tt
then gave 8 bits with margin_mv = 11.6.
