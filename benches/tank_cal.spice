tank calibration: steady carrier at the tank output
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* same EMF factor as the chain and startup benches; the burst runs at trtol=1, which damps the
* tank less, so the second run reads the tank at that setting to give the burst's factor
.param emf = {amp_mv*1e-3/20*1.19}
.options reltol=3e-4
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(xrx.env)=0

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10u 0 10.1u {vdd})
ren ens en 2k
cen en 0 20f

* carrier on from 100 us and never off, so the tank settles
bemf emf 0 v = {emf}*sin(2*3.14159265*125e3*time)*(time > 100u ? 1 : 0)

xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx

.control
set num_threads=1
save v(inp) v(inn)
tran 0.5u 2.1m 0 0.5u
let vt = v(inp) - v(inn)
let settled = -1
meas tran settled max vt from=1.9m to=2.0m
let vtank_steady_mv = settled*1e3
echo "vtank_steady_mv = $&vtank_steady_mv"
option trtol=1
tran 0.5u 2.1m 0 0.5u
let vt = v(inp) - v(inn)
let settled = -1
meas tran settled max vt from=1.9m to=2.0m
let vtank_fine_mv = settled*1e3
echo "vtank_fine_mv = $&vtank_fine_mv"
.endc
.end
