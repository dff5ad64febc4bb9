* hw_slicer adaptive-threshold hysteretic slicer
.subckt hw_slicer VDD VSS ENV NB PRE FAST DOUT

* threshold, 40 Mohm into 25 pF gives 1 ms at tt
* DOUT must stay high through a 500 us carrier run (the sync merged with a leading 0), which
* needs tau_t above about 0.55 ms with X + h/2 against half the step.
* ENV comes from 1.2 Mohm, so the threshold network is kept above 10 Mohm to avoid eating the step.
XRT ENV THR VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5420
XCT THR VSS sky130_fd_pr__cap_mim_m3_1 w=112 l=112
* fast acquisition shunt, 13.3 Mohm in parallel brings the time constant to 1/4
XRF ENV RF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1804
XMF RF FAST THR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* precharge short, minimum size because its leakage lands on 40 Mohm
XMP THR PRE ENV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamp on the threshold, as in the detector
XMDN PDN NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDP PDN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMZT THR PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS bias from one NB unit
XMB PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode W=4 L=4 at 100 nA, 25 nA/um, below the knee of the pfet table
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 400 nA, copies of the diode because pfet bins break plain W scaling
XMT CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, low-Vt for headroom with ENV up to 0.45 V at ss_cold
* W=40 L=6 each, sigma(dVth) 0.70 mV, body on the common source
XM1 A ENV CS CS sky130_fd_pr__pfet_01v8_lvt w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 B THR CS CS sky130_fd_pr__pfet_01v8_lvt w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58

* built-in offset and hysteresis, reference current injected into the ENV side
* offset is about 2 n UT Ix/Itail, so both track absolute temperature
* quarter unit by length, since a 1 um wide pfet carries three times its share
XMX A PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* extra current while DOUT is low raises the rising trip, so h comes from a current ratio
* Cross-coupled loads would need a 1.02 ratio here, below the load mismatch.
* L=16 and L=8 in series, a sixth of a unit, since the kit bins stop at L=20
XMH1 NH1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 NH PB NH1 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHS A DOUT NH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* diode loads, long for matching
XM3 A A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 B B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, load currents mirrored and compared
XM7 N9 A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 O B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/4 kept small on purpose: 8/8 halves its share of the offset but puts 1 pF on N9, which
* slows every DOUT edge by about 10 us and doubled run_error_us at tt
* M9 and M10 carry 10 % and 6 % of |g|^2 in the burst margin's distance table at tt, the
* slicer's largest terms; the input pair and loads carry about 2 % each, so they keep their size.
XM9 N9 N9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 O N9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output NOR, PRE holds DOUT low, minimum logic devices
XMN1 DOUT O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 DOUT PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 NP PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 DOUT O NP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
Cw1 THR VSS 10f
Cw2 CS VSS 5f
Cw3 A VSS 5f
Cw4 B VSS 5f
Cw5 N9 VSS 5f
Cw6 O VSS 5f
Cw7 DOUT VSS 5f
Cw8 PB VSS 5f
Cw9 NH VSS 5f
Cw10 PDN VSS 5f
.ends hw_slicer
