burst: slicer on a four-bit 3 mV burst after an idle interval
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run below
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}

* tighter reltol, because the default damps the Q = 20 tank by several percent.
* trtol=1 and chgtol=1e-16, because the window latch of hw_pre holds only about 1e-14 C, which the
* default charge tolerance leaves out of the step control, and a time step across a DOUT edge could
* then land it in its other state with both inputs low (doc/failures/latch_numerics.rst)
* noopiter skips the plain Newton start of each operating point, from which res_xhigh_po's voltage
* coefficient overflowed in one mismatch sample; gmin stepping reaches the same point
.options reltol=3e-4 trtol=1 chgtol=1e-16 noopiter
* the trapezoidal rule detunes the Q = 20 tank as the step grows, so the step is capped where the tank
* stays within 3 % of the AC amplitude
.csparam max_step = 0.5u
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(xrx.env)=0

* en_op = 1 holds EN high for the AC run's listening point
.param en_op = 1
vdd vdd 0 {vdd}
ven ens 0 pwl(0 {en_op*vdd} 10u {en_op*vdd} 10.1u {vdd})
ren ens en 2k
cen en 0 20f

* bits 0101 from 600 us, no preamble or sync, so a false toggle in the idle interval shows
* envelope line typed out by benches/frame.py 0x5 --bits 4 --burst --start 600e-6
vmod mod 0 pwl(0 0 599.5u 0 600.5u 1 724.5u 1 725.5u 0 974.5u 0 975.5u 1 1224.5u 1 1225.5u 0 1474.5u 0 1475.5u 1 1599.5u 1 1600.5u 0)
bemf emfs 0 v = {emf}*sin(2*3.14159265*125e3*time)*v(mod)
vemf emf emfs dc 0 ac 1

xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx
* the synchroniser's input as load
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

save v(xrx.xpre.fl) v(xrx.xpre.set) v(xrx.xpre.rst) v(xrx.xpre.done) v(xrx.env) v(xrx.xslicer.thr) v(dout) v(inp) v(inn) v(xrx.xslicer.ea) v(xrx.xslicer.pk) v(xrx.xslicer.mok) v(xrx.xslicer.pok)
tran 0.5u 1.9m 0 $&max_step
let vtank = v(inp) - v(inn)
let nobit = 0*v(dout)
wrdata burst.dat v(xrx.env) v(xrx.xslicer.thr) v(dout) nobit nobit vtank v(xrx.xslicer.ea) v(xrx.xslicer.pk) v(xrx.xslicer.mok) v(xrx.xslicer.pok)
wrdata latch.dat v(xrx.xpre.fl) v(xrx.xpre.set) v(xrx.xpre.rst) v(xrx.xpre.done)
.endc
.end
