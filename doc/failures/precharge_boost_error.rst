Precharge boost error on VB
===========================

Every figure here is from the schematic (transistors, estimated wire loads), in the startup bench.

The reference charged the coupling nodes during PRE through a second VB leg
25 times stronger than the listening leg. Its ratio moved with the corner,
so VB sat 3.0 mV low at ss_cold and 5.2 mV high at ff_hot while PRE was
high. ENV follows VB one to one, so ENV and THR left PRE that far from their
listening values. After PRE the 1.5 Mohm leg and THR's 25 pF on ENV's
1.2 Mohm network took hundreds of microseconds to close the gap, and
t_ready was 354 us at ss_cold.

VB and VCM now come from NMOS source followers whose replica diode sits in
the listening leg, about 170 kohm instead of 1.5 Mohm, and the boost legs are
gone. VB is within 0.01 mV of its final value 50 us after enable at every
corner, ENV leaves PRE within 1 mV of its listening value, and a short PRET
phase after PRE keeps THR tied to ENV through the release of the shorts. The
startup bench gives t_ready_us = 99.0 at tt, 134.6 at ss_cold and 82.4 at
ff_hot.
