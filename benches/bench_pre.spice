precharge timing bring-up
* bench bias standing in for hw_ref, starting 10 us after EN
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.01u {vdd})
ib vdd nb pwl(0 0 10u 0 11u 100n)
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* DOUT: a burst at 200 us, silence, a second burst at 2.5 ms
vd dsrc 0 pwl(0 0 200u 0 200.1u {vdd} 325u {vdd} 325.1u 0 450u 0 450.1u {vdd} 575u {vdd} 575.1u 0 1.2m 0 1.2001m {vdd} 1.325m {vdd} 1.3251m 0
+ 2.5m 0 2.5001m {vdd} 2.625m {vdd} 2.6251m 0)
rd dsrc dout 1k
xp vdd 0 en nb dout pre fast rdy hw_pre
* slicer and logic inputs as loads
cpre pre 0 20f
cfast fast 0 10f
crdy rdy 0 10f
.control
set num_threads=1
tran 0.5u 3.8m
meas tran t_pre find time when v(pre)=0.9 fall=1
meas tran t_fast_on find time when v(fast)=0.9 rise=1
meas tran t_fast_off find time when v(fast)=0.9 fall=1
meas tran t_fast2 find time when v(fast)=0.9 rise=2
meas tran t_fast2_off find time when v(fast)=0.9 fall=2
meas tran idd avg i(vdd) from=3.7m to=3.8m
let pre_us = (t_pre - 1u)*1e6
let window_us = (t_fast_off - t_fast_on)*1e6
let rearm_ms = t_fast2*1e3
let window2_us = (t_fast2_off - t_fast2)*1e6
let ia = -idd*1e9
echo "pre_us = $&pre_us"
echo "window_us = $&window_us"
echo "rearm_at_ms = $&rearm_ms"
echo "window2_us = $&window2_us"
echo "i_static_na = $&ia"
.endc
.end
