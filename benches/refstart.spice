* hw_ref start-up from all nodes at 0 V

.param ten = 1u

* Gear integration, because trapezoidal steps ring on the 0.1 uA mirror current
.options method=gear reltol=1e-4

* Supply and enable
Vdd vdd 0 {vdd}
Ven enraw 0 pwl(0 0 {ten} 0 {ten+10n} {vdd})
Ren enraw en 2k

xdut vdd 0 en nb vb vcm hw_ref

* NB load: chain tail gates, a unit copy and a 2 uA tail
Cnb nb 0 2p
Vlref vddref 0 {vdd}
Vref vddref dref 0
XMref dref nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail vddref nb 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VB and VCM loads
Cvb vb 0 1p
Cvcm vcm 0 1p

.control
set num_threads=1
save time v(vdd) v(en) i(Vref) v(xdut.src)
+ @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gmbs]
+ @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gds]
+ @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds]
tran 20n 200u 0 50n uic
echo "refstart: transient done"

* Loop gain from the final small-signal parameters
* The loop is cut at the gate of M2. The degenerated M2 gives
* gm2 / (1 + (gm2 + gmb2) * R_ref), the PMOS mirror passes gm3 / (gm4 + gds4),
* and the diode M1 closes it with 1 / (gm1 + gds1 + gds3). R_ref is taken
* as V(SRC) / ID(M2). A loop that never started is reported as 99.
let last = length(time) - 1
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm][last]
let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds][last]
let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm][last]
let gmb2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gmbs][last]
let id2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id][last]
let gm3 = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gm][last]
let gds3 = @m.xdut.xm3.msky130_fd_pr__pfet_01v8[gds][last]
let gm4 = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gm][last]
let gds4 = @m.xdut.xm4.msky130_fd_pr__pfet_01v8[gds][last]
let rref = v(xdut.src)[last] / id2
let loop_gain = gm2 / (1 + (gm2 + gmb2) * rref) * gm3 / (gm4 + gds4) / (gm1 + gds1 + gds3)
if id2 < 10e-9
  echo "refstart: M2 carries no current"
  let loop_gain = 99
end

echo "refstart: R_ref $&rref ohm, ID(M2) $&id2 A"
echo "loop_gain = $&loop_gain"

* Settle window
linearize v(vdd) v(en) i(Vref)
let iref = i(Vref)
let npts = length(time)
let vhalf = v(vdd)[npts - 1] / 2
let ntail = floor(npts / 4)
let ifinal = mean(iref[npts - ntail, npts - 1])

* Enable edge, the first sample with EN above half supply
* Skip the sample at 0, which uic leaves at an arbitrary value
let above = (v(en) gt vhalf) * (time gt 10n)
let ten_s = vecmin(time * above + 1 * (1 - above))

* Last sample outside the 5 % band around the final current
let outside = abs(iref - ifinal) gt 0.05 * ifinal
let tlast = vecmax(time * outside)
let t_start_us = (tlast - ten_s) * 1e6
let i_ref_ua = ifinal * 1e6
echo "refstart: enable edge at $&ten_s s, last sample out of band at $&tlast s, half supply $&vhalf V"

* Reject a reference that never ran, an edge that never came or a band never reached
if ifinal < 10e-9
  echo "refstart: reference did not start"
  let t_start_us = 9999
end
if ten_s > 100e-6
  echo "refstart: no enable edge"
  let t_start_us = 9999
end
if tlast > 0.95 * time[npts - 1]
  echo "refstart: current not settled at the end of the run"
  let t_start_us = 9999
end

* Figures
echo "t_start_us = $&t_start_us"
echo "i_ref_ua = $&i_ref_ua"
.endc

.end
