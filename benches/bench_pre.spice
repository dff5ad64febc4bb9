precharge timing bring-up
* bench bias standing in for hw_ref, starting 10 us after EN, on its own supply
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
ib vdd nb pwl(0 0 10u 0 11u 100n)
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VB rises after NB, as the reference's VB leg does
vvb vb 0 pwl(0 0 12u 0 20u 0.775)
* DOUT: a burst at 200 us, 0.6 ms of silence, a rise at 1.2 ms, 2 ms of silence, a rise at 3.3 ms
* The idle timer scales with NB and the MIM corner, so the long silence leaves room at every corner.
vd dsrc 0 pwl(0 0 200u 0 200.1u {vdd} 325u {vdd} 325.1u 0 450u 0 450.1u {vdd} 575u {vdd} 575.1u 0 1.2m 0 1.2001m {vdd} 1.325m {vdd} 1.3251m 0
+ 3.3m 0 3.3001m {vdd} 3.425m {vdd} 3.4251m 0)
rd dsrc dout 1k
xp vddp 0 en nb vb dout pre pret ptie fast rdy enc hw_pre
* slicer and logic inputs as loads
cpre pre 0 20f
cpret pret 0 20f
cptie ptie 0 10f
cfast fast 0 10f
crdy rdy 0 10f
cenc enc 0 20f

.control
set num_threads=1
save v(pre) v(pret) v(ptie) v(fast) v(xp.fl) v(xp.armed) i(vddp)
tran 0.5u 6m
meas tran t_pre find time when v(pre)=0.9 fall=1
meas tran t_pret find time when v(pret)=0.9 fall=1
meas tran t_ptie find time when v(ptie)=0.9 fall=1
meas tran t_window find time when v(xp.fl)=0.9 fall=1
* ARMED first rises at enable, since ENC gates it; the re-arm after the silence is its second rise
meas tran t_armed find time when v(xp.armed)=0.9 rise=2
meas tran t_window2 find time when v(xp.fl)=0.9 rise=2
meas tran t_window2_off find time when v(xp.fl)=0.9 fall=2
meas tran t_fast_off find time when v(fast)=0.9 fall=1
meas tran idd avg i(vddp) from=5.9m to=6m
let pre_us = (t_pre - 1u)*1e6
let pret_us = (t_pret - 1u)*1e6
let ptie_off_us = t_ptie*1e6
let window_us = (t_window - 1u)*1e6
let rearm_ms = t_armed*1e3
let window2_at_ms = t_window2*1e3
let window2_us = (t_window2_off - t_window2)*1e6
let fast_off_ms = t_fast_off*1e3
let ia = -idd*1e9
echo "pre_us = $&pre_us"
echo "pret_us = $&pret_us"
echo "ptie_off_us = $&ptie_off_us"
echo "window_us = $&window_us"
echo "fast_off_ms = $&fast_off_ms"
echo "rearm_at_ms = $&rearm_ms"
echo "window2_at_ms = $&window2_at_ms"
echo "window2_us = $&window2_us"
echo "i_static_na = $&ia"
.endc
.end
