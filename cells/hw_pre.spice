* hw_pre precharge, ready and fast-acquire timing
.subckt hw_pre VDD VSS EN NB VB DOUT PRE PRET PTIE FAST RDY ENC

* enable buffer
XI0N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* supply slope detector, D high while VDD rises faster than the sink's current over 2 pF
* Threshold near 5 mV/us at tt and 7 mV/us at ff_hot, under half the 16 mV/us of a 100 us ramp to 1.62 V.
* After the ramp the diode current decays as C n UT / t, so D falls about 5 to 8 us later.
XMRD G G VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCR G VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMRM D G VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRS D NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRZ D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ENC: EN while the supply is steady, enables the core's and the slicer's clamps and the sequence
* L=0.5 here and in the ARMED gate, because an L=0.15 pfet leaks about 70 nA at ff_hot.
XEN1N ENC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN2N ENC D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN1P EN1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN2P ENC D EN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN3N ENCB ENC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEN3P ENCB ENC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* two more NB units on VB while D is high
* The ramp couples about 130 nA into VB through the stage outputs and Cc, more than VB's own sinks at ss_cold.
XMVS VB D VX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMVK1 VX NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVK2 VX NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge timer, held at VDD while ENC is low
* L=1 on both timers' pull-ups, because at ff and 105 C an L=0.15 pfet leaks enough into the
* 13 Mohm discharge to park the node near its inverter's trip and hold PRET high.
XMPE TP ENC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The switch waits for VB, so PRE is the same after an enable and after a supply ramp, where
* the reference is already up. It sits below the resistor, so it switches rather than follows VB.
XMPG TX VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RC discharge rather than a reference current, because the nodes that PRE settles do so with
* C n UT / I, which is steady over temperature, while a reference-current timer runs 1.6 times
* faster at 105 C than at -40 C.
XRP TP TX VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1771
XCP TP VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* PRE from the timer, first inverter long to limit crowbar current on the slow ramp
XI1N TPB TP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P TPB TP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N PRE TPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P PRE TPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* capture timer, held at VDD until PRE ends, then an RC discharge like the precharge timer's
* ENV settles in its listening state meanwhile, and the slicer's buffer holds THR on it.
* The pull-up fights the resistor while PRE is high, about 100 nA for that phase only.
XMQU TQ TPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRQ TQ QX VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1931
XMQG QX VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCQ TQ VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XI7N TQB TQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI7P TQB TQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI8N PRET TQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI8P PRET TQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* RDY after PRET, and low while D is high
* D follows VDD from the start of a ramp, where the timer chain is not yet defined.
XI3N RDY PRET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3M RDY D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P R3 PRET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3Q RDY D R3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* idle timer, runs while DOUT is low and re-arms FAST after about 0.85 ms of silence
XI4N DOUTB DOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P DOUTB DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* A DOUT rise lifts TI through a long pfet, so ARMED stays up some microseconds and the latch can set.
XMIU TI DOUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a 0.42/16 sink on NB, 2.6 nA into 2.5 pF for about 0.85 ms, small so that the swing on TI barely reaches NB
XMID TI NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PRE arms FAST, so the first frame after enable is acquired fast
XMIP TI PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCI TI VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* ARMED is low while ENC is, so FAST and PTIE stay low in power-down
XI5N ARMED TI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5G ARMED ENCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5Q AP ENCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 0.84 wide against the series ENCB device, so ARMED falls at about the TI it did as an inverter
XI5P ARMED TI AP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set when DOUT rises while armed, minimum logic devices here and below
XS1N SETB DOUT SN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N SN ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P SETB DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P SETB ARMED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PRE also sets the latch, so the window opens at enable and THR reaches its idle level fast
XS3N SET SETB SP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N SP TPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P SET SETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P SET TPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window timer, discharged while the latch is set
* weak precharge, so TF climbs over several microseconds and does not kick NB through the sink stack
* three 0.42/16 in series, so the reset after DONE lasts a few microseconds and the solver follows it
XMFU TF FL FU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFV FU1 FL FU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFW FU2 FL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFS TF FL TFS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFD TFS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCF TF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* DONE from a Schmitt trigger, so the reset is a full pulse that outlasts the latch's flip
* A plain inverter on the slow TF gave a partial RST that ended as FL started to fall and left the
* latch at its metastable point (FL = FLB = 0.86 V at tt in the supply bench), drawing 19 uA.
XI6N DN TF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6M DONE TF DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6F VDD DONE DN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6P DP TF VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6Q DONE TF DP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6G VSS DONE DP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset while ENC is low or at the end of the window
XR1N RSTB ENCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2N RSTB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1P RP ENCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR2P RSTB DONE RP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR3N RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR3P RST RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* window latch, two NOR2 gates, reset wins
XL1N FLB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2N FLB FL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1P LP1 SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL2P FLB FL LP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL3N FL RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4N FL FLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL3P LP2 RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4P FL FLB LP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* FAST while the window is open or the idle timer is armed
* After a strong frame THR sits far above the idle ENV, and the 3 mV frame that follows
* can only trip once THR has come down, so the short time constant runs through the idle.
XFN1 FASTB FL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN2 FASTB ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP1 FP1 FL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFP2 FASTB ARMED FP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XFN3 FAST FASTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP3 FAST FASTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PTIE ties the peak hold to ENV during PRET and while armed, so a weak frame after a strong one
* is not blocked by the peak of the strong one; gated by ENC, so it is low in power-down
XTN0 PTIEB ENC TN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN1 TN PRET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN2 TN ARMED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP0 PTIEB ENC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP1 TP1 PRET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTP2 PTIEB ARMED TP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTN3 PTIE PTIEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP3 PTIE PTIEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* estimated wire loads
Cw1 TPB VSS 5f
Cw2 PRE VSS 10f
Cw3 RDY VSS 10f
Cw4 ARMED VSS 5f
Cw5 SET VSS 5f
Cw6 DONE VSS 5f
Cw7 RST VSS 5f
Cw8 FAST VSS 10f
Cw9 FL VSS 5f
Cw11 FLB VSS 5f
Cw12 FASTB VSS 5f
Cw13 TQB VSS 5f
Cw14 PRET VSS 10f
Cw15 PTIE VSS 10f
Cw16 PTIEB VSS 5f
Cw10 ENB VSS 5f
Cw17 ENC VSS 10f
Cw18 ENCB VSS 5f
Cw19 D VSS 5f
Cw20 FU1 VSS 1f
Cw21 FU2 VSS 1f
.ends hw_pre
