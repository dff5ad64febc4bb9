Tank common-mode oscillation
============================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

The first front-end run at tt (bench_front) showed INP near -0.9 V and the T0
follower source at 1.75 V after 300 us, although the operating point was
right. The coil was modelled with its loss as series resistance, which leaves
the common-mode resonance of the two halves with the input gates (about
6 MHz, Q near 500) undamped, and the source followers on the tank give it a
small negative resistance, so it oscillated.

The bench tank now carries its loss as a resistor across each half (56.5 kohm,
Q = 20 at 125 kHz as before) and 2 pF per pin for the pads, which damps the
common mode. The next run gave 2.94 mV at the tank and stage gains of 9.3 and
10.2.
