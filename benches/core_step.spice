core_step: ENV step of the extracted core at a steady carrier
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_ref.spice
.include $ROOT/cells/hw_slicer.spice
.include $ROOT/cells/hw_pre.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run below
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}
.csparam amp_value = {amp_mv}
.param t_on = 400u

* tighter reltol, because the default damps the Q = 20 tank by several percent
.options reltol=3e-4
* the trapezoidal rule detunes the tank as the step grows, so the step is capped where the steady
* carrier stays within 3 % of the AC amplitude
.csparam max_step = 0.25u
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(env)=0

* en_op = 1 holds EN high for the AC run's listening point
.param en_op = 1
vdd vdd 0 {vdd}
ven ens 0 pwl(0 {en_op*vdd} 10u {en_op*vdd} 10.1u {vdd})
ren ens en 2k
cen en 0 20f

* carrier off through enable and precharge, then on for good from t_on
bemf emfs 0 v = {emf}*sin(2*3.14159265*125e3*time)*(time > t_on ? 1 : 0)
vemf emf emfs dc 0 ac 1

* the blocks of hw_rx, with the drawn core in place of its schematic
xtank inp inn vcm emf hw_tank
xref vdd 0 en nb vb vcm hw_ref
xcore vdd 0 enc inp inn nb vb pre pre t1p t1n t2p t2n env hw_core
xslicer vdd 0 enc env nb pret ptie fast dout hw_slicer
xpre vdd 0 en nb vb dout pre pret ptie fast rdy enc hw_pre
cdout dout 0 5f
crdy rdy 0 5f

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

save v(env) v(inp) v(inn)
tran 0.5u 860u 0 $&max_step

* idle ENV just before the carrier, on ENV once the tank has rung up (7 tank time constants)
let env_idle = 1
let env_on = 0
let settled = 0
meas tran env_idle avg v(env) from=300u to=395u
meas tran env_on avg v(env) from=760u to=860u
let vt = v(inp) - v(inn)
meas tran settled max vt from=760u to=860u
let env_step_mv = (env_on - env_idle)*1e3
let vtank_mv = settled*1e3
let env_idle_mv = env_idle*1e3
echo "env_step_mv = $&env_step_mv"
let vtank_error_pct = abs(vtank_mv/amp_value - 1)*100
echo "vtank_mv = $&vtank_mv"
echo "vtank_error_pct = $&vtank_error_pct"
echo "env_idle_mv = $&env_idle_mv"
.endc
.end
