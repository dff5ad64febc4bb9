chain: tank, receiver and decoder on one frame
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* 1.19 gives amp_mv in steady carrier with the pads and input gates detuning the tank (benches/tank_cal.spice);
* short runs can ring above that, and vtank_mv prints what arrived in the longest one
.param emf = {amp_mv*1e-3/20*1.19}

* tighter reltol and a 1e14 ohm shunt on every node, because mismatch runs stalled with
* "timestep too small" on the tank's source branch at default settings
.options reltol=3e-4 rshunt=1e14

* supply and enable with a real edge
vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10u 0 10.1u {vdd})
ren ens en 2k
cen en 0 20f

* frame 0xB4 from 300 us: preamble 0101, sync, payload MSB first
* envelope line typed out by benches/frame.py 0xB4 --start 300e-6
vmod mod 0 pwl(0 0 299.5u 0 300.5u 1 424.5u 1 425.5u 0 674.5u 0 675.5u 1 924.5u 1 925.5u 0 1174.5u 0 1175.5u 1 1299.5u 1 1300.5u 0 1674.5u 0 1675.5u 1 2049.5u 1 2050.5u 0 2174.5u 0 2175.5u 1 2424.5u 1 2425.5u 0 2674.5u 0 2675.5u 1 2799.5u 1 2800.5u 0 2924.5u 0 2925.5u 1 3174.5u 1 3175.5u 0 3424.5u 0 3425.5u 1 3674.5u 1 3675.5u 0 3799.5u 0 3800.5u 1 3924.5u 1 3925.5u 0)
bemf emf 0 v = {emf}*sin(2*3.14159265*125e3*time)*v(mod)

xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx

* 32.768 kHz clock and reset through real source impedances
vclk clks 0 pulse(0 {vdd} 7u 20n 20n 15.239u 30.518u)
rclk clks clk 1k
cclk clk 0 20f
vrst rsts 0 pwl(0 0 20u 0 20.1u {vdd})
rrst rsts rst_n 1k
crst rst_n 0 20f

* decoder logic in d_cosim
ain [dout rdy rst_n clk] [dout_d rdy_d rst_n_d clk_d] to_logic
adecoder [dout_d rdy_d rst_n_d clk_d] [synced_d valid_d bit_d] decoder
aout [synced_d valid_d bit_d] [synced valid bit] from_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10n fall_delay=10n)
.model decoder d_cosim(simulation="$ROOT/build/cosim/hw_logic_cosim.so" delay=10n)
.model from_logic dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=10n t_fall=10n)

.control
set num_threads=1
save v(xrx.env) v(xrx.xslicer.thr) v(dout) v(bit) v(valid) v(inp) v(inn) v(rdy)
tran 0.5u 4.2m 0 0.5u
let vtank = v(inp) - v(inn)
wrdata chain.dat v(xrx.env) v(xrx.xslicer.thr) v(dout) v(bit) v(valid) vtank
.endc
.end
