chain_lead01: one frame of four payload bits that start with the bits 01
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run of chain_body
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}
.param emf_first = {0*1e-3/tank_gain}
.csparam tstop = 3.3m
.csparam slicer_shift = 0

* frame 0x7 of four bits from 300 us; the bits after the leading pair only end the frame
vmodf modf 0 0
* envelope line typed out by benches/frame.py 0x7 --bits 4 --start 300e-6
vmod mod 0 pwl(0 0 299.5u 0 300.5u 1 424.5u 1 425.5u 0 674.5u 0 675.5u 1 924.5u 1 925.5u 0 1174.5u 0 1175.5u 1 1299.5u 1 1300.5u 0 1674.5u 0 1675.5u 1 2174.5u 1 2175.5u 0 2424.5u 0 2425.5u 1 2549.5u 1 2550.5u 0 2674.5u 0 2675.5u 1 2799.5u 1 2800.5u 0 2924.5u 0 2925.5u 1 3049.5u 1 3050.5u 0)

.include $ROOT/benches/chain_body.spice
.end
