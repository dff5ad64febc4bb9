Tank numerics
=============

Every figure here is from the schematic (transistors, estimated wire loads), in the benches named.

Two worst-case-distance runs of the chain stopped with "timestep too small"
on the tank's source branch at a carrier edge, at default tolerances, while
their neighbours ran. A 1e14 ohm shunt on every node did not cure it, and
reltol = 3e-4 did.

The tighter tolerance also showed that the default had damped the Q = 20
tank: the same source gave 3.20 mV at the tank instead of 3.00 mV. The EMF
factor that restores the amplitude taken by the pads and input gates had
been set to 1.1 against the damped result and is now 1.03. Gear integration
was tried too and damped the tank to 2.54 mV, so the chain, burst and startup
benches use trapezoidal integration at reltol = 3e-4, and only the supply and
reference benches, which carry no tank, use gear.

That factor was still set against the tank's amplitude at the end of the
chain's 375 us sync carrier, where the slightly detuned tank rings above its
settled value. A steady carrier (benches/tank_cal.spice) settled at 2.60 mV
with it, so the factor is now 1.19, which gives 3.00 to 3.01 mV in steady
carrier at all three corners. Every chain, burst and startup figure before
that change was taken about 13 % below the specified amplitude, and the
worst-case-distance results in wcd/results were made that way.
