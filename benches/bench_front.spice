front end bring-up: tank, gain and detector
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run below
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}
.csparam amp_value = {amp_mv}
* listen_op = 1 holds PRE low for the AC run's listening point
.param listen_op = 1

* bench bias standing in for hw_ref
vdd vdd 0 {vdd}
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(env)=0
ib vdd nb 100n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvb vb 0 0.772
vvcm vcm 0 0.772
vpre pre 0 pwl(0 {(1-listen_op)*vdd} 50u {(1-listen_op)*vdd} 51u 0)

* carrier on from 300 us to 700 us
bcar emfs 0 v = {emf}*sin(2*3.14159265*125e3*time)*(time > 300u && time < 700u ? 1 : 0)
vemf emf emfs dc 0 ac 1

xtank inp inn vcm emf hw_tank
xcore vdd 0 vdd inp inn nb vb pre pre t1p t1n t2p t2n env hw_core
* the slicer as the detector's load
vfast fast 0 0
vptie ptie 0 {vdd}
xslicer vdd 0 vdd env nb pre ptie fast dout hw_slicer
cdout dout 0 5f

.control
set num_threads=1

* take the tank's gain at 125 kHz with the front end listening, then rerun with PRE from the start
op
ac lin 1 125k 125k
let tank_gain = abs(v(inp) - v(inn))
echo "tank_gain = $&tank_gain"
alterparam tank_gain = $&tank_gain
alterparam listen_op = 0
reset

save v(env) v(inp) v(inn) v(t1p) v(t1n) v(t2p) v(t2n) i(vdd)
tran 0.2u 1000u 0 0.2u
meas tran env_idle avg v(env) from=250u to=295u
meas tran env_on avg v(env) from=600u to=690u
meas tran env_min min v(env) from=600u to=690u
meas tran env_max max v(env) from=600u to=690u
let vd0 = v(inp)-v(inn)
let vd1 = v(t1p)-v(t1n)
let vd2 = v(t2p)-v(t2n)
meas tran vt pp vd0 from=600u to=690u
meas tran t1 pp vd1 from=600u to=690u
meas tran t2 pp vd2 from=600u to=690u
meas tran env_off avg v(env) from=900u to=990u
meas tran idd avg i(vdd) from=250u to=295u
let step = (env_on - env_idle)*1000
let ripple = (env_max - env_min)*1000
let vtank = vt*500
let gain1 = t1/vt
let gain2 = t2/t1
echo "env_step_mv = $&step"
echo "ripple_mv = $&ripple"
let vtank_error_pct = abs(vtank/amp_value - 1)*100
echo "vtank_mv = $&vtank"
echo "vtank_error_pct = $&vtank_error_pct"
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "env_idle = $&env_idle"
echo "env_off = $&env_off"
echo "idd = $&idd"
.endc
.end
