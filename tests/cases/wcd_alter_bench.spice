wcd alter forms bench

* one of each kit device with mismatch
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 dp gp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
xr2 b 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=10
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sources
vsup vdd 0 {vdd}
vd d 0 0.9
vg g 0 0.7
vdp dp 0 0.9
vgp gp 0 {vdd - 1.2}
va a 0 1
vb b 0 1
vc c 0 dc 0 ac 1

.control
op

* print currents and split resistances
let id = -i(vd) * 1e6
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let idp = i(vdp) * 1e6
let gmp = @m.xp1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let ia = -i(va)
let ib = -i(vb)
let rbody_high = v(xr1.rb) / ia / 1000
let rhead_high = (v(a) - v(xr1.rb)) / ia / 1000
let rbody_xhigh = (v(xr2.t1) - v(xr2.t2)) / ib / 1000
let rhead_xhigh = (v(b) - v(xr2.t1)) / ib / 1000
let rtail_xhigh = v(xr2.t2) / ib / 1000
echo "id_ua = $&id"
echo "gm_us = $&gm"
echo "idp_ua = $&idp"
echo "gmp_us = $&gmp"
echo "rbody_high_k = $&rbody_high"
echo "rhead_high_k = $&rhead_high"
echo "rbody_xhigh_k = $&rbody_xhigh"
echo "rhead_xhigh_k = $&rhead_xhigh"
echo "rtail_xhigh_k = $&rtail_xhigh"

* print the capacitance from its current at 1 MHz
* Use print, not echo, because the area sigma is below 0.05 % and echo
* keeps only six digits.
ac lin 1 1meg 1meg
let cmim_ff = mag(i(vc)) / (2 * pi * 1e6) * 1e15
print cmim_ff
.endc
.end
