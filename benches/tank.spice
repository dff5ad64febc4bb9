* hw_tank coil and resonance capacitor
* Two 3.6 mH halves with 225 pF across resonate at 125 kHz. A resistor across
* each half gives Q = 20 at 125 kHz and also damps the common-mode resonance of
* the coil with the input gates, which a series coil resistance leaves
* undamped. The induced EMF (node EMF, volts referred to ground) appears in
* series with the coil, split between the halves, so the receiver sees the
* carrier through the coil's own impedance. 2 pF per pin stands for the pads.
.subckt hw_tank INP INN VCM EMF
L1 VCM A1 3.6m
R1 VCM A1 56.5k
E1 INP A1 EMF 0 0.5
L2 VCM A2 3.6m
R2 VCM A2 56.5k
E2 A2 INN EMF 0 0.5
C1 INP INN 225p
CP INP 0 2p
CN INN 0 2p
.ends hw_tank
