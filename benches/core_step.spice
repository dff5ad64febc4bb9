core_step: ENV step of the extracted core at a steady carrier
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_ref.spice
.include $ROOT/cells/hw_slicer.spice
.include $ROOT/cells/hw_pre.spice
.param amp_mv=3
* same EMF factor as the chain, burst and startup benches (benches/tank_cal.spice)
.param emf = {amp_mv*1e-3/20*1.19}
.param t_on = 400u

* tighter reltol, because the default damps the Q = 20 tank by several percent
.options reltol=3e-4
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(env)=0

vdd vdd 0 {vdd}
ven ens 0 pwl(0 0 10u 0 10.1u {vdd})
ren ens en 2k
cen en 0 20f

* carrier off through enable and precharge, then on for good from t_on
bemf emf 0 v = {emf}*sin(2*3.14159265*125e3*time)*(time > t_on ? 1 : 0)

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
save v(env) v(inp) v(inn)
tran 0.5u 860u 0 0.5u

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
echo "vtank_mv = $&vtank_mv"
echo "env_idle_mv = $&env_idle_mv"
.endc
.end
