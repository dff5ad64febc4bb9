* hw_slicer adaptive-threshold slicer with a peak path
.subckt hw_slicer VDD VSS EN ENV NB PRET PTIE FAST DOUT

* mean threshold, 40 Mohm into 25 pF gives 1 ms at tt
* DOUT must stay high through a 500 us carrier run (the sync merged with a leading 0), which
* needs tau_t above about 0.55 ms with X + h/2 against half the step.
* ENV comes from 1.2 Mohm, so the threshold network is kept above 10 Mohm to avoid eating the step.
XRT ENV THR VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5420
XCT THR VSS sky130_fd_pr__cap_mim_m3_1 w=112 l=112
* fast acquisition shunt, 13.3 Mohm in parallel brings the time constant to 1/4
XRF ENV RF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1804
XMF RF FAST THR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* capture buffer, a unity-gain copy of ENV that drives THR while PRET is high
* THR's 25 pF then never loads ENV's 1.2 Mohm, in the shorted phase or in the capture.
* It stays on, so its common source never kicks ENV and its output keeps the switch's VDS at a few mV.
* tail of eight NB units, 800 nA at tt, about 3.7 us into 26 pF and 31 mV/us of slew
XMBT1 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT2 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT3 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT4 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT5 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT6 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT7 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBT8 CB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, regular Vt for matching, 5.856/sqrt(640) = 0.23 mV a side; body on the common source
* The tail keeps 0.22 V at the idle ENV of ss_cold (0.275 V) and saturates above ENV = 0.40 V.
XMB1A B1 ENV CB CB sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB1B B1 ENV CB CB sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB2A B2 BO CB CB sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB2B B2 BO CB CB sky130_fd_pr__pfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascodes with their gates on VSS hold both pair drains at one voltage, which removes the
* pair's share of the systematic offset (2.5 mV at ss_cold without them)
XMBC1 BD VSS B1 CB sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC2 BO VSS B2 CB sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror loads, 3.356/sqrt(256) = 0.21 mV a side, about 0.27 mV at the input
XMB3A BX BD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3B BX BD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4A BY BD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4B BY BD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-Vt cascodes with their gates on BD hold both mirror drains at BD less one low-Vt VGS
* (0.11 V at ss_cold, 0.15 V at ff_hot), whatever ENV is. With the drains at BD and ENV the
* offset ran from +1.4 mV at ss_cold to +0.3 mV at 105 C, which no fixed width ratio cancels.
XMBK3 BD BD BX VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBK4 BO BD BY VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 pF keeps the loop stable while the switch is open
XCB BO VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* capture switch, L=1 for a tenth of the leakage; its VDS is the buffer's offset plus ENV - THR
XMBS THR PRET BO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
* The gates swing rail to rail from EN. THR and PK sit behind 40 Mohm or a 2.6 nA sink,
* so their clamps are L=1, which leaks about a tenth of L=0.15 at ff_hot.
XMIN PDN EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP PDN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMZT THR PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZP PK PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZA EA PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZU EU PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS bias from one NB unit
XMB PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode W=4 L=4 at 100 nA, 25 nA/um, below the knee of the pfet table
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mean path: ENV against THR + X
* tail 400 nA, four copies of the diode because pfet bins break plain W scaling
XMT1 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, low-Vt for headroom with ENV up to 0.45 V at ss_cold
* W=40 L=6 each, sigma(dVth) 0.70 mV, body on the common source
XM1 A ENV CS CS sky130_fd_pr__pfet_01v8_lvt w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 B THR CS CS sky130_fd_pr__pfet_01v8_lvt w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58

* built-in offset and hysteresis, reference current injected into the ENV side
* offset is about 2 n UT Ix/Itail, so both track absolute temperature
* two L=16 in series rather than a narrower device, since a 1 um wide pfet carries three times its share
* X grows by 1.31 from tt to ff_hot, against 1.07 for the ENV step and 1.04 for h. With one L=16
* the rising trip left a 125 us carrier run at a true 3 mV too little overdrive at ff_hot with the
* offset at +3 sigma, so X is about 2.8 mV smaller at every corner. The burst's distance at ff_hot
* was set by its idle margin (terms xm2, xm4, xm9), which had the room (doc/failures/slicer_offset_ff_hot.rst).
XMX NX PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX2 A PB NX VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* extra current while the mean path reads low raises its rising trip, so h comes from a current ratio
* Cross-coupled loads would need a 1.02 ratio here, below the load mismatch.
* L=16 and L=8 in series, a sixth of a unit, since the kit bins stop at L=20
XMH1 NH1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 NH PB NH1 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHS A MOK NH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* diode loads, long for matching
XM3 A A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 B B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, load currents mirrored and compared, O high while ENV is below the trip
XM7 N9 A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 O B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/4 kept small on purpose: 8/8 halves its share of the offset but puts 1 pF on N9, which
* slows every DOUT edge by about 10 us and doubled run_error_us at tt
* M9 and M10 carry 10 % and 6 % of |g|^2 in the burst margin's distance table at tt, the
* slicer's largest terms; the input pair and loads carry about 2 % each, so they keep their size.
XM9 N9 N9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 O N9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PRET and power-down hold O high, so the mean path starts every listening phase in its low
* state with the hysteresis current on; at ENV = THR it then rests X + h below its rising trip.
* Without it the state at release is whatever came before, and an offset beyond X leaves it high.
XPBN PRETB PRET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBP PRETB PRET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOF O PRETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMON MOK O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOP MOK O VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* peak path: ENV against P - delta
* ENV is lifted by a PMOS follower, so the NMOS followers below keep their sinks saturated at
* the idle ENV of ss_cold; both followers see the same shift, so it cancels.
XMLB EU PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS VSS ENV EU EU sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EA tracks ENV, PK holds its peak on 20 pF; equal devices and sinks, so PK equals EA at rest
* The 2.6 nA sinks (0.42/16 on NB) droop PK by about 16 mV in a 125 us carrier-off half-bit
* and let it close the last 30 mV below a new peak in about 0.25 ms.
XMA VDD EU EA EA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA EA NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPK VDD EU PK PK sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP PK NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP PK VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* PTIE ties PK to EA, after enable and while the idle timer is armed
XMTP PK PTIE EA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* peak comparator, tail 200 nA
XMTQ1 CQ PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTQ2 CQ PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=40 L=1, sigma(dVth) 1.7 mV, small against a delta of 20 mV
XQA QA EA CQ CQ sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XQB QB PK CQ CQ sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* delta from a reference current into the PK side, so EA must fall delta below PK to trip
XQD QB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hysteresis current into the EA side while the peak path reads low
XQH1 QH1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQH2 QH PB QH1 VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQHS QA POK QH VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* low-Vt 8/6 loads and mirrors, so the pair keeps its drain headroom at the idle ENV of ff_hot
XQ3 QA QA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ4 QB QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ7 Q9 QA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ8 OP QB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ9 Q9 Q9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ10 OP Q9 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the same for the peak path, which also keeps both output inverters off the mid rail in power-down
XPOF OP PRETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPON POK OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPOP POK OP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output NOR3: DOUT high only while both paths read high and PRET is low
XMN1 DOUT O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 DOUT OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 DOUT PRET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 NP1 PRET VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP2 NP2 OP NP1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP3 DOUT O NP2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1

* estimated wire loads
Cw1 THR VSS 10f
Cw2 CS VSS 5f
Cw3 A VSS 5f
Cw4 B VSS 5f
Cw5 N9 VSS 5f
Cw6 O VSS 5f
Cw7 DOUT VSS 5f
Cw8 PB VSS 10f
Cw9 NH VSS 5f
Cw10 PDN VSS 5f
Cw11 EU VSS 5f
Cw12 EA VSS 5f
Cw13 PK VSS 10f
Cw14 CQ VSS 5f
Cw15 QA VSS 5f
Cw16 QB VSS 5f
Cw17 Q9 VSS 5f
Cw18 OP VSS 5f
Cw19 MOK VSS 5f
Cw20 POK VSS 5f
Cw21 PRETB VSS 5f
Cw22 CB VSS 5f
Cw23 BD VSS 5f
Cw24 BO VSS 5f
Cw25 BX VSS 2f
Cw26 BY VSS 2f
.ends hw_slicer
