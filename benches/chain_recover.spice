chain_recover: a 300 mV frame, 2.5 ms of idle, and the judged frame at amp_mv
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* 1.19 gives amp_mv in steady carrier with the pads and input gates detuning the tank (benches/tank_cal.spice);
* short runs can ring above that, and vtank_mv prints what arrived in the longest one
.param emf = {amp_mv*1e-3/20*1.19}
.param emf_first = {300*1e-3/20*1.19}
.csparam tstop = 10.7m

* frame 0xB4 at 300 mV from 300 us, then 2.5 ms of idle, then the judged frame 0x4B from 6.55 ms
* The idle is the recovery time that the datasheet states after a strong frame.
* envelope line typed out by benches/frame.py 0xB4 --start 300e-6
vmodf modf 0 pwl(0 0 299.5u 0 300.5u 1 424.5u 1 425.5u 0 674.5u 0 675.5u 1 924.5u 1 925.5u 0 1174.5u 0 1175.5u 1 1299.5u 1 1300.5u 0 1674.5u 0 1675.5u 1 2049.5u 1 2050.5u 0 2174.5u 0 2175.5u 1 2424.5u 1 2425.5u 0 2674.5u 0 2675.5u 1 2799.5u 1 2800.5u 0 2924.5u 0 2925.5u 1 3174.5u 1 3175.5u 0 3424.5u 0 3425.5u 1 3674.5u 1 3675.5u 0 3799.5u 0 3800.5u 1 3924.5u 1 3925.5u 0)
* envelope line typed out by benches/frame.py 0x4B --start 6550e-6
vmod mod 0 pwl(0 0 6549.5u 0 6550.5u 1 6674.5u 1 6675.5u 0 6924.5u 0 6925.5u 1 7174.5u 1 7175.5u 0 7424.5u 0 7425.5u 1 7549.5u 1 7550.5u 0 7924.5u 0 7925.5u 1 8424.5u 1 8425.5u 0 8674.5u 0 8675.5u 1 8924.5u 1 8925.5u 0 9049.5u 0 9050.5u 1 9174.5u 1 9175.5u 0 9424.5u 0 9425.5u 1 9674.5u 1 9675.5u 0 9924.5u 0 9925.5u 1 10049.5u 1 10050.5u 0 10174.5u 0 10175.5u 1 10299.5u 1 10300.5u 0)

.include $ROOT/benches/chain_body.spice
.end
