chain_second: a frame, 2 ms of idle, and the judged frame
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* 1.19 gives amp_mv in steady carrier with the pads and input gates detuning the tank (benches/tank_cal.spice);
* short runs can ring above that, and vtank_mv prints what arrived in the longest one
.param emf = {amp_mv*1e-3/20*1.19}
.param emf_first = {amp_mv*1e-3/20*1.19}
.csparam tstop = 10.2m

* frame 0xB4 from 300 us, then 2 ms of idle, then the judged frame 0x4B from 6.05 ms, both at amp_mv
* The idle is longer than the idle timer, so the second frame meets a re-armed FAST window.
* envelope line typed out by benches/frame.py 0xB4 --start 300e-6
vmodf modf 0 pwl(0 0 299.5u 0 300.5u 1 424.5u 1 425.5u 0 674.5u 0 675.5u 1 924.5u 1 925.5u 0 1174.5u 0 1175.5u 1 1299.5u 1 1300.5u 0 1674.5u 0 1675.5u 1 2049.5u 1 2050.5u 0 2174.5u 0 2175.5u 1 2424.5u 1 2425.5u 0 2674.5u 0 2675.5u 1 2799.5u 1 2800.5u 0 2924.5u 0 2925.5u 1 3174.5u 1 3175.5u 0 3424.5u 0 3425.5u 1 3674.5u 1 3675.5u 0 3799.5u 0 3800.5u 1 3924.5u 1 3925.5u 0)
* envelope line typed out by benches/frame.py 0x4B --start 6050e-6
vmod mod 0 pwl(0 0 6049.5u 0 6050.5u 1 6174.5u 1 6175.5u 0 6424.5u 0 6425.5u 1 6674.5u 1 6675.5u 0 6924.5u 0 6925.5u 1 7049.5u 1 7050.5u 0 7424.5u 0 7425.5u 1 7924.5u 1 7925.5u 0 8174.5u 0 8175.5u 1 8424.5u 1 8425.5u 0 8549.5u 0 8550.5u 1 8674.5u 1 8675.5u 0 8924.5u 0 8925.5u 1 9174.5u 1 9175.5u 0 9424.5u 0 9425.5u 1 9549.5u 1 9550.5u 0 9674.5u 0 9675.5u 1 9799.5u 1 9800.5u 0)

.include $ROOT/benches/chain_body.spice
.end
