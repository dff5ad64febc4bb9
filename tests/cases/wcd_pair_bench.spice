wcd pair offset bench

xdut vdd inp inn outp outn tail 0 wcd_pair
vsup vdd 0 {vdd}
vinp inp 0 1.1
vinn inn 0 1.1
itail tail 0 20u

.control
op

* print offset and small-signal terms
let offset = (v(outp) - v(outn)) * 1000
let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gmb1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gmbs] * 1e6
let gmb2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gmbs] * 1e6
let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e6
let gds2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds] * 1e6
let id1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let id2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id] * 1e6
let rbody_n = (v(xdut.xrn.rb) - v(outn)) / (id1 * 1e-6) / 1000
let rbody_p = (v(xdut.xrp.rb) - v(outp)) / (id2 * 1e-6) / 1000
let rload_n = (v(vdd) - v(outn)) / (id1 * 1e-6) / 1000
let rload_p = (v(vdd) - v(outp)) / (id2 * 1e-6) / 1000
echo "offset_mv = $&offset"
echo "gm1_us = $&gm1"
echo "gm2_us = $&gm2"
echo "gmb1_us = $&gmb1"
echo "gmb2_us = $&gmb2"
echo "gds1_us = $&gds1"
echo "gds2_us = $&gds2"
echo "id1_ua = $&id1"
echo "id2_ua = $&id2"
echo "rbody_n_k = $&rbody_n"
echo "rbody_p_k = $&rbody_p"
echo "rload_n_k = $&rload_n"
echo "rload_p_k = $&rload_p"
echo "vtail_v = $&v(tail)"
.endc
.end
