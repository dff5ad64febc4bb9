* hw_ref bring-up in its chain load

.param ten = 1u
.param toff = 300u

* Gear integration, because trapezoidal steps ring on the 0.1 uA supply current
.options method=gear reltol=1e-4

* Supply and enable
Vdd vdd 0 {vdd}
Ven enraw 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {toff} {vdd} {toff+10n} 0)
Ren enraw en 2k

xdut vdd 0 en nb vb vcm hw_ref

* NB load: tail gates, a unit copy and a 2 uA tail, fed from their own supply
Cnb nb 0 2p
Vload vddload 0 {vdd}
Vref vddload dref 0
XMref dref nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vtail vddload dtail 0
XMtail dtail nb 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* VB load: four bias resistors onto coupling nodes
XRb1 vb cpl1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XRb2 vb cpl2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XRb3 vb cpl3 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XRb4 vb cpl4 0 sky130_fd_pr__res_xhigh_po w=0.35 l=678
XCc1 cpl1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc2 cpl2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc3 cpl3 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCc4 cpl4 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* VCM load
Cvcm vcm 0 1p

.control
set num_threads=1
save time i(Vdd) i(Vref) i(Vtail) v(vb) v(vcm) v(cpl1) v(cpl2) v(cpl3) v(cpl4)
tran 20n 500u 0 100n uic
echo "bench_ref: transient done"
linearize i(Vdd) i(Vref) i(Vtail) v(vb) v(vcm) v(cpl1) v(cpl2) v(cpl3) v(cpl4)
let dt = time[1] - time[0]

* Sample windows
let k_early = floor(40u / dt)
let k_on0 = floor(250u / dt)
let k_on1 = floor(295u / dt)
let k_pd0 = floor(450u / dt)
let k_pd1 = length(time) - 1

* Listening figures
let idd = -i(Vdd)
let i_total_ua = mean(idd[k_on0, k_on1]) * 1e6
let i_ref_ua = mean(i(Vref)[k_on0, k_on1]) * 1e6
let i_tail_ua = mean(i(Vtail)[k_on0, k_on1]) * 1e6
let v_vb = mean(v(vb)[k_on0, k_on1])
let v_vcm = mean(v(vcm)[k_on0, k_on1])
let vb_vcm_mv = (v_vb - v_vcm) * 1e3

* Power-down figure
let i_pd_na = mean(idd[k_pd0, k_pd1]) * 1e9

* VB and VCM 40 us after enable, against their listening values
let vb_early_mv = (v(vb)[k_early] - v_vb) * 1e3
let vcm_early_mv = (v(vcm)[k_early] - v_vcm) * 1e3

* Coupling nodes against VB, the worst of four
let cpl_v = 0
foreach node cpl1 cpl2 cpl3 cpl4
  let dev = abs(v($node)[k_on1] - v(vb)[k_on1])
  if dev > cpl_v
    let cpl_v = dev
  end
end
let cpl_mv = cpl_v * 1e3

* Reject a run in which the reference never started
if i_ref_ua < 0.01
  echo "bench_ref: reference did not start"
  let i_ref_ua = -1
end

* Figures
echo "i_ref_ua = $&i_ref_ua"
echo "i_tail_ua = $&i_tail_ua"
echo "v_vb = $&v_vb"
echo "v_vcm = $&v_vcm"
echo "vb_vcm_mv = $&vb_vcm_mv"
echo "i_total_ua = $&i_total_ua"
echo "i_pd_na = $&i_pd_na"
echo "vb_early_mv = $&vb_early_mv"
echo "vcm_early_mv = $&vcm_early_mv"
echo "cpl_mv = $&cpl_mv"
.endc

.end
