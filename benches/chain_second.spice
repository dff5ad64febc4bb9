chain_second: a frame, 2 ms of idle, and the judged frame
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run of chain_body
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}
.param emf_first = {amp_mv*1e-3/tank_gain}
.csparam tstop = 8.1m
.csparam slicer_shift = 0

* frame 0xB of four bits from 300 us, then 2 ms of idle, then the judged frame 0x4 of four bits
* from 5.05 ms, both at amp_mv. The idle is longer than the idle timer, so the second frame
* meets a re-armed FAST window.
* envelope line typed out by benches/frame.py 0xB --bits 4 --start 300e-6
vmodf modf 0 pwl(0 0 299.5u 0 300.5u 1 424.5u 1 425.5u 0 674.5u 0 675.5u 1 924.5u 1 925.5u 0 1174.5u 0 1175.5u 1 1299.5u 1 1300.5u 0 1674.5u 0 1675.5u 1 2049.5u 1 2050.5u 0 2174.5u 0 2175.5u 1 2424.5u 1 2425.5u 0 2674.5u 0 2675.5u 1 2799.5u 1 2800.5u 0 2924.5u 0 2925.5u 1 3049.5u 1 3050.5u 0)
* envelope line typed out by benches/frame.py 0x4 --bits 4 --start 5050e-6
vmod mod 0 pwl(0 0 5049.5u 0 5050.5u 1 5174.5u 1 5175.5u 0 5424.5u 0 5425.5u 1 5674.5u 1 5675.5u 0 5924.5u 0 5925.5u 1 6049.5u 1 6050.5u 0 6424.5u 0 6425.5u 1 6924.5u 1 6925.5u 0 7174.5u 0 7175.5u 1 7424.5u 1 7425.5u 0 7549.5u 0 7550.5u 1 7674.5u 1 7675.5u 0)

.include $ROOT/benches/chain_body.spice
.end
