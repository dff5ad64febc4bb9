chain_offset_hi: one four-bit frame with the slicer's offset moved by plus 3 sigma
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run of chain_body
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}
.param emf_first = {0*1e-3/tank_gain}
.csparam tstop = 3.3m
* sigma of the slicer's offset X at ff_hot is 2.51 mV (bench_slicer, 30 mismatch samples,
* schematic); a 7.5e-3 V threshold shift of the ENV-side input device raises the mean path's trips by 3 sigma
.csparam slicer_shift = 7.5e-3

* frame 0x5 of four bits from 300 us
vmodf modf 0 0
* envelope line typed out by benches/frame.py 0x5 --bits 4 --start 300e-6
vmod mod 0 pwl(0 0 299.5u 0 300.5u 1 424.5u 1 425.5u 0 674.5u 0 675.5u 1 924.5u 1 925.5u 0 1174.5u 0 1175.5u 1 1299.5u 1 1300.5u 0 1674.5u 0 1675.5u 1 2174.5u 1 2175.5u 0 2424.5u 0 2425.5u 1 2674.5u 1 2675.5u 0 2924.5u 0 2925.5u 1 3049.5u 1 3050.5u 0)

.include $ROOT/benches/chain_body.spice
.end
