startup: enable to settled threshold and first valid slicer edge
.include $ROOT/benches/tank.spice
.include $ROOT/cells/hw_core.spice
.include $ROOT/cells/hw_rx.spice
.param amp_mv=3
* tank_gain is replaced before the transient by |V(INP-INN)/EMF| from the AC run below
.param tank_gain = 20
.param emf = {amp_mv*1e-3/tank_gain}
.csparam amp_value = {amp_mv}
.param tcar = 10
* ramp=1 ties EN to VDD and ramps VDD from 0 in tramp; every time is then counted from the ramp's end
.param ramp = 0
.param tramp = 100u

* EN rises at 0 from power-down, or rides on the supply ramp; no carrier until tcar

* tighter reltol, because the default damps the Q = 20 tank by several percent
* noopiter skips the plain Newton start of each operating point, because from it res_xhigh_po's
* voltage coefficient could overflow in some mismatch samples, or settle ENV at kilovolts with
* ss devices and low passives; gmin stepping reaches the real point in both
.options reltol=3e-4 noopiter
* the trapezoidal rule detunes the tank as the step grows, so the carrier run's step is capped where
* the tank stays within 3 % of the AC amplitude
.csparam max_step = 0.2u
* start the power-down operating point with ENV at VSS, where its clamp holds it, because
* res_xhigh_po's body source also admits a false solution of the summing network there
.nodeset v(xrx.env)=0

* en_op = 1 holds the supply and EN high for the AC run's listening point
.param en_op = 1
vdd vdd 0 pwl(0 {vdd*max(1 - ramp, en_op)} {tramp} {vdd})
ben ens 0 v = {en_op} > 0.5 ? {vdd} : ({ramp} > 0.5 ? v(vdd) : {vdd}*min(time/0.1u, 1))
ren ens en 2k
cen en 0 20f
* carries the ramp's end into the control block, in volts for seconds
vramp ramp_end 0 {ramp*tramp}

* a stream of 250 us carrier runs (Manchester 1010...) from tcar
bemf emfs 0 v = {emf}*sin(2*3.14159265*125e3*time)*((time > tcar) && (sin(2*3.14159265*2e3*(time - tcar)) > 0) ? 1 : 0)

vemf emf emfs dc 0 ac 1

xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx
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

save v(ramp_end) v(vdd) v(rdy) v(xrx.vb) v(xrx.env) v(xrx.xslicer.thr) v(xrx.xslicer.pk) v(xrx.xslicer.ea) v(xrx.pret) v(dout) v(inp) v(inn)

* run 1: no carrier; settled values at 8 ms, more than 5 threshold time constants after PRET at every corner
* PK is tied to EA while the idle timer is armed, so the peak path is settled once PK - EA is.
* With no carrier the step control alone follows the timers' edges, so the step may grow to 5 us in the
* slow settling: at ss_cold the whole deck then costs 41 s against 105 s at a 0.5 us cap, and t_settle
* and thr_error_mv moved by 0.01 us and 0.001 mV. One mismatch run of the distance analysis, on the
* schematic, stopped on a collapsed step with this cap (doc/failures/latch_numerics.rst).
tran 0.5u 8m 0 5u
let peak = v(xrx.xslicer.pk) - v(xrx.xslicer.ea)
let vb_final = v(xrx.vb)[length(time) - 1]
let env_final = v(xrx.env)[length(time) - 1]
let thr_final = v(xrx.xslicer.thr)[length(time) - 1]
let peak_final = peak[length(time) - 1]
let error = abs(v(xrx.vb) - vb_final)
let error = error + (abs(v(xrx.env) - env_final) - error) * (abs(v(xrx.env) - env_final) gt error)
let error = error + (abs(v(xrx.xslicer.thr) - thr_final) - error) * (abs(v(xrx.xslicer.thr) - thr_final) gt error)
let error = error + (abs(peak - peak_final) - error) * (abs(peak - peak_final) gt error)
let t_zero = v(ramp_end)[0]
let t_rdy = -1
let t_err = 0
meas tran t_rdy when v(rdy)=0.9 rise=last
meas tran t_err when error=2m fall=last
let t_settle = t_rdy
if t_err gt t_rdy
  let t_settle = t_err
end
let t_settle_us = (t_settle - t_zero)*1e6
* THR's start error: where the capture left it, against its settled value
let thr_start = thr_final
meas tran thr_start find v(xrx.xslicer.thr) at=t_rdy
let thr_error_mv = (thr_start - thr_final)*1e3
echo "thr_error_mv = $&thr_error_mv"
* count RDY's rises above half the supply, which must be one, once THR is captured
let rdy_high = (v(rdy) gt v(vdd)/2) * (v(vdd) gt 0.3)
let points = length(time)
let rdy_later = rdy_high[1,points - 1]
let rdy_earlier = rdy_high[0,points - 2]
let rdy_rises = mean(rdy_later gt rdy_earlier) * (points - 1)
echo "rdy_rises = $&rdy_rises"
echo "t_settle_us = $&t_settle_us"

* run 2: the stream starts at t_settle and runs past its third rise, whatever t_settle is
* Vectors of run 1 stay in its own plot, so carry t_settle over as a variable.
let t_stop = t_settle + 1.3m
set carrier_start = $&t_settle
set settle_us = $&t_settle_us
set stop_time = $&t_stop
alterparam tcar = $carrier_start
reset
tran 0.5u $stop_time 0 $&max_step
let t_car = $carrier_start
let t_settle_us = $settle_us
let first = -1
let ready_ok = 0
let late = -1
let rise2 = -1
let rise3 = -1
meas tran first when v(dout)=0.9 rise=1
meas tran rise2 when v(dout)=0.9 rise=2
meas tran rise3 when v(dout)=0.9 rise=3
let t_first_us = (first - t_car)*1e6
* later rises must follow the stream, one every 500 us
let lag2 = (rise2 - t_car - 500u)*1e6 - t_first_us
let lag3 = (rise3 - t_car - 1000u)*1e6 - t_first_us
echo "t_first_us = $&t_first_us"
echo "stream_lag_us = $&lag3"

* tank amplitude over the last 60 us of the third carrier run
let vt = v(inp) - v(inn)
let read_from = t_car + 1190u
let read_to = t_car + 1250u
let settled = 0
meas tran settled max vt from=$&read_from to=$&read_to
let vtank_mv = settled*1e3
let vtank_error_pct = abs(vtank_mv/amp_value - 1)*100
echo "vtank_mv = $&vtank_mv"
echo "vtank_error_pct = $&vtank_error_pct"
if first gt 0
  if abs(lag2) lt 60
    if abs(lag3) lt 60
      let t_ready_us = t_settle_us + t_first_us
      echo "t_ready_us = $&t_ready_us"
      if t_ready_us le 150
        let ready_ok = 1
      end
    end
  end
end
echo "ready_ok = $&ready_ok"
.endc
.end
