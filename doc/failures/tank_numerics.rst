Tank numerics
=============

Every figure before the section on the amplitude from AC is from the schematic (transistors,
estimated wire loads), in the benches named. That section's figures are from the extracted core.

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

Amplitude from AC
-----------------

The factor of 1.19 was itself a numerical artefact. The steady-carrier run
that gave it used a 0.5 us step, where the trapezoidal rule detunes the
Q = 20 tank by about 1.3 % and loses 15 % of its amplitude, while the chain
decks' other events keep their steps shorter. With it every chain deck's
"3 mV" frame carried 3.48 mV (vtank_mv 3.476 at tt on commit e2f4b32).

Each deck that carries the tank now takes the EMF from its own AC run. The
deck first solves the operating point with EN high (and PRE low in
bench_front), which is the listening point, runs ``ac`` at 125 kHz with a
1 V AC source in series with the EMF, sets tank_gain = |V(INP - INN)| and
reruns from power-down with EMF = amp_mv/tank_gain. tank_gain is 19.91 at
every corner (19.913 at tt, 19.915 at ss_cold and 19.912 at ff_hot), and
19.94 with the receiver powered down. A steady carrier through the tank and
the receiver, with the same EMF, gives this at tt (a hand-run deck on the
netlists of commit e2f4b32, extracted core, carrier on from 100 us and the
tank read from 800 to 900 us):

============ ========== ============
Maximum step vtank_mv   Against AC
============ ========== ============
0.5 us       2.544      -15.2 %
0.35 us      2.834      -5.5 %
0.25 us      2.930      -2.3 %
0.2 us       2.962      -1.3 %
0.1 us       2.992      -0.3 %
============ ========== ============

Each deck then caps its step, and prints vtank_mv and vtank_error_pct,
the distance of vtank_mv from amp_mv, which rows hold within 3 %. The chain
decks stay at 0.5 us, because their steps are already shorter: the chain at
tt carried 2.933 mV at 0.5 us, 2.933 mV at 0.4 us and 2.935 mV at 0.3 us.
core_step, a steady carrier with few other events, needs 0.25 us. The
startup stream needs 0.2 us, because 0.25 us left its tank 2.96 % low at tt
and its 250 us carrier runs end about 0.7 % short of the settled amplitude.
The burst, at ``trtol=1``, stays at 0.5 us. bench_front keeps its 0.2 us.

vtank_error_pct of each deck, from ``signoff sim`` of that bench at the
corner (extracted core, amp_mv = 3 unless given):

============================ ============ ======= ======= =======
Deck, maximum step           Commit       tt      ss_cold ff_hot
============================ ============ ======= ======= =======
chain, 0.5 us                0abf886      2.24 %  2.24 %  2.27 %
chain at 300 mV, 0.5 us      0abf886      0.70 %  0.87 %  0.61 %
core_step, 0.25 us           8170f13      2.22 %  2.20 %  2.22 %
startup, 0.2 us              d586c30      1.76 %  1.81 %  1.80 %
bench_front, 0.2 us          8170f13      1.28 %  1.26 %  1.30 %
============================ ============ ======= ======= =======

The burst at 0.5 us and ``trtol=1`` gave 2.56 to 2.70 % over its 20
mismatch samples at ss_cold (``signoff sim signoff/homingwake.toml burst
--corner ss_cold --samples 20``, commit d586c30).
