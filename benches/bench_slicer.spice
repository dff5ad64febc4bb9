slicer bring-up: offset X and hysteresis
* bench bias standing in for hw_ref
vdd vdd 0 {vdd}
ib vdd nb 100n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpre pre 0 pwl(0 {vdd} 50u {vdd} 50.1u 0)
vfast fast 0 0
* envelope through the detector's output impedance
venv es 0 pwl(0 0.35 80u 0.35 120u 0.38 140u 0.38 200u 0.33 220u 0.33)
rsrc es env 1.2meg
cf env 0 4p
xs vdd 0 env nb pre fast dout hw_slicer
cl dout 0 10f
.control
set num_threads=1
tran 0.1u 220u 0 0.1u
let d = v(env) - v(xs.thr)
meas tran trise find d when v(dout)=0.9 rise=1
meas tran tfall find d when v(dout)=0.9 fall=1
meas tran thr_end find v(xs.thr) at=219u
meas tran idd avg i(vdd) from=60u to=75u
let x = 500*(trise + tfall)
let h = 1000*(trise - tfall)
let ia = -idd*1e6
echo "x_mv = $&x"
echo "h_mv = $&h"
echo "i_slicer_ua = $&ia"
.endc
.end
