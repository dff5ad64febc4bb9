* chain body: supply, tank, receiver, clock and decoder, included by every chain deck
* tighter reltol and a 1e14 ohm shunt on every node, because mismatch runs stalled with
* "timestep too small" on the tank's source branch at default settings
* chgtol=3e-15 keeps the window latch of hw_pre in the step control, so a time step cannot flip it
* (doc/failures/latch_numerics.rst); 1e-15 and 1e-16 stalled the tank's source branch in this deck.
.options reltol=3e-4 rshunt=1e14 chgtol=3e-15
* the trapezoidal rule detunes the Q = 20 tank as the step grows (0.5 us alone costs 15 % of its amplitude),
* so the step is capped where every chain deck carries the tank within 3 % of the AC amplitude
.csparam max_step = 0.5u
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(xrx.env)=0

* supply and enable with a real edge; en_op = 1 holds EN high for the AC run's listening point
.param en_op = 1
vdd vdd 0 {vdd}
ven ens 0 pwl(0 {en_op*vdd} 10u {en_op*vdd} 10.1u {vdd})
ren ens en 2k
cen en 0 20f

* carrier: the judged frame (mod) and an optional earlier frame (modf) at its own amplitude
bemf emfs 0 v = sin(2*3.14159265*125e3*time)*({emf}*v(mod) + {emf_first}*v(modf))
vemf emf emfs dc 0 ac 1

xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx

* 32.768 kHz clock and reset through real source impedances
vclk clks 0 pulse(0 {vdd} 7u 20n 20n 15.239u 30.518u)
rclk clks clk 1k
cclk clk 0 20f
vrst rsts 0 pwl(0 0 20u 0 20.1u {vdd})
rrst rsts rst_n 1k
crst rst_n 0 20f

* logic in d_cosim, with the identifier 0xB4C6 tied on its pins
aid [vdd 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 0 vdd vdd 0]
+ [id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0] to_logic
ain [dout rdy rst_n clk] [dout_d rdy_d rst_n_d clk_d] to_logic
alogic [id15 id14 id13 id12 id11 id10 id9 id8 id7 id6 id5 id4 id3 id2 id1 id0 dout_d rdy_d rst_n_d clk_d]
+ [wake_d valid_d bit_d] logic
aout [wake_d valid_d bit_d] [wake valid bit] from_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10n fall_delay=10n)
.model logic d_cosim(simulation="$ROOT/build/cosim/hw_logic_cosim.so" delay=10n)
.model from_logic dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=10n t_fall=10n)

.control
set num_threads=1

* take the tank's gain at 125 kHz with the receiver listening, then rerun from power-down
op
ac lin 1 125k 125k
let tank_gain = abs(v(inp) - v(inn))
echo "tank_gain = $&tank_gain"
alterparam tank_gain = $&tank_gain
alterparam en_op = 0
reset

* each deck sets slicer_shift; a non-zero value moves the mean comparator's ENV-side input
* device by that threshold shift, which moves the slicer's offset by the same amount
if slicer_shift ne 0
  let vth_nominal = @m.xrx.xslicer.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
  alter @m.xrx.xslicer.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = vth_nominal + slicer_shift
  let vth_applied = @m.xrx.xslicer.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
  echo "slicer shift applied: $&vth_nominal to $&vth_applied"
end
save v(xrx.xpre.fl) v(xrx.xpre.set) v(xrx.xpre.rst) v(xrx.xpre.done) v(xrx.env) v(xrx.xslicer.thr) v(dout) v(bit) v(valid) v(inp) v(inn) v(rdy) v(xrx.xslicer.ea) v(xrx.xslicer.pk) v(xrx.xslicer.mok) v(xrx.xslicer.pok)
tran 0.5u $&tstop 0 $&max_step
let vtank = v(inp) - v(inn)
wrdata chain.dat v(xrx.env) v(xrx.xslicer.thr) v(dout) v(bit) v(valid) vtank v(xrx.xslicer.ea) v(xrx.xslicer.pk) v(xrx.xslicer.mok) v(xrx.xslicer.pok)
wrdata latch.dat v(xrx.xpre.fl) v(xrx.xpre.set) v(xrx.xpre.rst) v(xrx.xpre.done)
.endc
