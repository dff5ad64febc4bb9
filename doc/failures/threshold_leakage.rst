Threshold offset at ff_hot
==========================

Every figure here is from the schematic (transistors, estimated wire loads), in the startup bench with no carrier.

At ff_hot THR rested 7 to 10 mV below ENV with no carrier, against a rising
trip of about 13 mV. The power-down clamps in hw_det and hw_slicer had their
gate on a node that an off pfet pulled up against one NB unit, which left it
near 0.11 V, and the 0.42/0.15 clamps leaked tens of picoamps each into THR's
40 Mohm and ENV's 1.2 Mohm.

The clamp gates now come from a local inverter of EN, so they sit at VSS
while the receiver listens, and the clamps on THR, ENV and the peak hold are
0.42/1. THR now rests 0.13 mV below ENV at ff_hot.
