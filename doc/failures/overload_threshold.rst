300 mV against 3 mV on one threshold time constant
==================================================

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

At 300 mV the second stage stays clipped through a 125 us carrier-off
half-bit, so ENV dips by only about a third of its step. After the sync's
375 us off-run the threshold has drained, and it has to recover above the
dip during the sync's 375 us on-run. With a mean-tracking RC this asks for
tau_t of about 0.5 ms or less at tt, while holding DOUT high through a 500 us
run at 3 mV asks for at least about 0.55 ms. The resistor and capacitor
corners move tau_t by x0.63 to x1.5, so no single value serves both rows at
every corner.

Runs at tt: with tau_t = 1 ms the off-run after the sync shrank to 21 us and
the decoder, which drops runs under 30.5 us, found no bits. With the start-up
fixed and PRE at 70 us, the same tau_t gave 8 bits at 300 mV at tt, but only
while the EMF was calibrated about 13 % low. With the steady-carrier
calibration, 300 mV gives no bits at any corner, while 3 mV gives 8 bits at
every corner.
