* hw_gain two-stage source-coupled gain
.subckt hw_gain VDD VSS INP INN NB VB PRE T1P T1N T2P T2N

* stage 1 pair, DC-coupled to the tank
* The burst margin's distance table at tt puts 6 % of |g|^2 on the whole stage and under
* 0.5 % on any one device, so the sizes below stand as first sized.
* W=40 L=1 at 1 uA a side: 25 nA/um, gm/ID 24 at tt (tables/gmid_nfet_01v8.csv), so the gain stays a resistor ratio
XM1P D1N INP S1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM1N D1P INN S1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail 20 separate copies of the NB unit (W=4 L=2 at 100 nA), 2 uA
* Separate instances, because a single W=80 device lands in another bin and runs 18 % high,
* and copies made with m would share one mismatch draw.
XMT1_01 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_02 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_03 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_04 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_05 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_06 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_07 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_08 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_09 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_10 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_11 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_12 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_13 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_14 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_15 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_16 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_17 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_18 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_19 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1_20 S1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* loads 4 units of 150 kohm (600 kohm, 1844 sq at w=1), from the reference resistor family; gain near 12 with the next stage counted
XRL1P VDD D1P VSS sky130_fd_pr__res_high_po w=1 l=1844
XRL1N VDD D1N VSS sky130_fd_pr__res_high_po w=1 l=1844

* stage 1 to stage 2 coupling
* Cc 2 pF against Rb 5 Mohm puts the high-pass near 16 kHz at tt
* The coupling node is on the top plate, because the bottom plate's 30 to 40 fF to the
* substrate would load the high-impedance side.
XCC1P T1P D1P sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC1N T1N D1N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRB1P VB T1P VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XRB1N VB T1N VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
* precharge switches beside the nodes they settle
* W=2 holds T at VB while the stage outputs recover from the start-up kick; off, both sides sit at VB, so leakage stays off the 5 Mohm nodes
XMP1P T1P PRE VB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1N T1N PRE VB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stage 2 pair, AC-coupled
XM2P D2N T1P S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2N D2P T1N S2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail as in stage 1
XMT2_01 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_02 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_03 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_04 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_05 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_06 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_07 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_08 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_09 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_10 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_11 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_12 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_13 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_14 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_15 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_16 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_17 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_18 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_19 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2_20 S2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL2P VDD D2P VSS sky130_fd_pr__res_high_po w=1 l=1844
XRL2N VDD D2N VSS sky130_fd_pr__res_high_po w=1 l=1844

* stage 2 to detector coupling
XCC2P T2P D2P sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCC2N T2N D2N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRB2P VB T2P VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XRB2N VB T2N VSS sky130_fd_pr__res_xhigh_po w=0.35 l=680
XMP2P T2P PRE VB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2N T2N PRE VB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hw_gain
