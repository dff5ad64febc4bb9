* hw_det successive full-wave envelope detector
.subckt hw_det VDD VSS EN INP INN T1P T1N T2P T2N NB PRE ENV

* T0 follower pair on the tank, common source holds the larger side's peak
* The burst margin's distance table at tt puts 6 % of |g|^2 on the detector, 1 % on the T2 sink.
* followers sit in their own p-well (deep n-well) with the body on the source, so the source tracks the gate one to one
* W=4 L=1 at 12.5 nA/um, deep in weak inversion (gm/ID near 26 in tables/gmid_nfet_01v8.csv), so the peak costs few mV of VGS
XF0P VDD INP S0 S0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF0N VDD INN S0 S0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink half a unit (W=2 L=2 from NB), 50 nA, more than the summing network pushes back at 300 mV
XK0 S0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold cap 3.9 pF, so the sink's I*T/C droop over the 4 us between half-cycles is about 50 mV at tt
* and 85 mV at ff_hot (72 nA into 3.45 pF), which keeps the 250 kHz sawtooth on ENV under 3 mV
XCH0 S0 VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* T1 follower pair on the second stage input
XF1P VDD T1P S1 S1 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF1N VDD T1N S1 S1 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK1 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH1 S1 VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* T2 follower pair on the detector input, the tap that sets the step at 3 mV
* half width at half the sink current, so every pair runs at 12.5 nA/um and ENV does not move when PRE lets go
XF2P VDD T2P S2 S2 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2N VDD T2N S2 S2 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* quarter unit, 25 nA, since the summing network already pulls S2 down
XK2 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH2 S2 VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* weighted sum, T2 carries 3/5 (2 Mohm against 6 Mohm for T0 and T1)
XRS0 S0 ENV VSS sky130_fd_pr__res_xhigh_po w=0.35 l=813
XRS1 S1 ENV VSS sky130_fd_pr__res_xhigh_po w=0.35 l=813
XRS2 S2 ENV VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271
* filter, 1.2 Mohm in parallel with 8 pF gives about 10 us, which holds the 250 kHz ripple near 3 mV at ff_hot
XCF ENV VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* precharge shorts across the summing resistors, minimum size to keep their charge off ENV
XMS0 S0 PRE ENV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 S1 PRE ENV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 S2 PRE ENV VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamp, so every frame starts from held nodes at VSS
* The clamp gates swing rail to rail from EN, because a ratioed gate left at 0.1 V
* leaks enough at ff_hot to pull the high-impedance nodes off their bias.
XMIN PDN EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP PDN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMZ0 S0 PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ1 S1 PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ2 S2 PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L=1 on ENV, which sits behind 1.2 Mohm
XMZE ENV PDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends hw_det
