slicer bring-up: offset X, hysteresis, and the peak path's delta
* bench bias standing in for hw_ref
vdd vdd 0 {vdd}
ib vdd nb 100n
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven en 0 {vdd}
vpret pret 0 pwl(0 {vdd} 50u {vdd} 50.1u 0)
vptie ptie 0 pwl(0 {vdd} 300u {vdd} 300.1u 0)
vfast fast 0 0

* envelope through the detector's output impedance
* mean path: slow ramps around 0.45 V, the idle ENV of ff_hot, while PTIE holds the peak path open
* peak path: a step to 0.6 V charges PK, then ENV falls by 100 mV and rises at 0.5 mV/us
venv es 0 pwl(0 0.45 80u 0.45 120u 0.48 140u 0.48 200u 0.43 220u 0.43 300u 0.43 310u 0.6 900u 0.6 1100u 0.5 1300u 0.6 1400u 0.6)
rsrc es env 1.2meg
cf env 0 4p
xs vdd 0 en env nb pret ptie fast dout hw_slicer
cl dout 0 10f

.control
set num_threads=1
save v(env) v(xs.thr) v(dout) v(xs.pk) v(xs.ea) v(xs.pok) i(vdd)
tran 0.1u 1400u 0 0.1u
let d = v(env) - v(xs.thr)
let p = v(xs.pk) - v(xs.ea)
meas tran trise find d when v(dout)=0.9 rise=1
meas tran tfall find d when v(dout)=0.9 fall=1
* the last edges of POK, because PRET and PTIE move it at the start
meas tran pfall find p when v(xs.pok)=0.9 fall=last
meas tran prise find p when v(xs.pok)=0.9 rise=last
meas tran idd avg i(vdd) from=60u to=75u
let x = 500*(trise + tfall)
let h = 1000*(trise - tfall)
let delta = 1000*pfall
let hp = 1000*(pfall - prise)
let ia = -idd*1e6
echo "x_mv = $&x"
echo "h_mv = $&h"
echo "delta_mv = $&delta"
echo "hp_mv = $&hp"
echo "i_slicer_ua = $&ia"
.endc
.end
