supply: power-down and listening current of the analog blocks
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice

* EN low for 300 us, then listening with no carrier
* gear integration, because trapezoidal steps ring on the nanoamp supply and bias currents
.options method=gear
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(xrx.env)=0

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 300u 0 300.1u {vdd})
ren ens en 2k
cen en 0 20f
vemf emf 0 0
xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx
* decoder input as the load on the outputs
cdout dout 0 5f
crdy rdy 0 5f

.control
set num_threads=1
save i(vdd) v(rdy)
tran 1u 3.3m 0 1u
let i_pd = 0
let i_listen = 0
let t_rdy = 0
meas tran i_pd avg i(vdd) from=200u to=290u
meas tran t_rdy when v(rdy)=0.9 rise=1
* the idle timer crosses its inverter within about 1 ms of RDY, so listen after it
meas tran i_listen avg i(vdd) from=2.8m to=3.3m
let i_pd_na = -i_pd*1e9
let i_listen_ua = -i_listen*1e6
let rdy_us = (t_rdy - 300u)*1e6
echo "i_pd_na = $&i_pd_na"
echo "i_listen_ua = $&i_listen_ua"
echo "rdy_after_en_us = $&rdy_us"
.endc
.end
