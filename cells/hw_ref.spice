* hw_ref current reference

.subckt hw_ref VDD VSS EN NB VB VCM

* Enable buffers
* Minimum width at L = 0.5 to keep their leakage low at ff_hot
XMEN1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Beta multiplier, K = 8
* M1 at 2.5 nA/um for gm/ID = 25.3 at tt, M2 at the same L and 8 x W for 26
XM1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 PG G1 SRC VSS sky130_fd_pr__nfet_01v8 w=320 l=2 ad=92.8 as=92.8 pd=640.58 ps=640.58

* R_ref, four 163 kohm units
* With the bulk of M2 on VSS most of n drops out of the current. The models
* still give I*R_ref = 1.2*UT*ln(K), so R_ref is 650 kohm for 100 nA.
XRREF1 SRC RREF1 VSS sky130_fd_pr__res_high_po w=1 l=500
XRREF2 RREF1 RREF2 VSS sky130_fd_pr__res_high_po w=1 l=500
XRREF3 RREF2 RREF3 VSS sky130_fd_pr__res_high_po w=1 l=500
XRREF4 RREF3 VSS VSS sky130_fd_pr__res_high_po w=1 l=500

* PMOS mirror
* Unit 4/8 at 100 nA, sigma(Vth) about 1 mV. Every PG ratio repeats this unit,
* because a wider pfet_01v8 carries up to 2x less per um. It was 2/4 until the
* burst margin's distance table at tt put 32 % of |g|^2 on the VB leg's two units
* and 10 % on a precharge boost that the block had then; all PG devices moved together.
XM3 G1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB diode
* One unit into the 4/2 diode that every tail and sink of the chain copies
XM5 NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VB leg
* Two units into a replica of the output follower, eight resistor units for about 0.25 V
* and a 4/1 diode at the density of a 40/1 input device at 1 uA
XM7A VBI PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7B VBI PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB VBI VBI VBX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRVB1 VBX RVB1 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB2 RVB1 RVB2 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB3 RVB2 RVB3 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB4 RVB3 RVB4 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB5 RVB4 RVB5 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB6 RVB5 RVB6 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB7 RVB6 RVB7 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB8 RVB7 DVB VSS sky130_fd_pr__res_high_po w=1 l=500
XM8 DVB DVB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VB follower, low-Vt for headroom at ss_cold, two NB units
* It drives the coupling nodes with about 170 kohm instead of the 1.5 Mohm leg, so VB needs no
* precharge boost and sits at its listening value whenever the reference runs.
XMFB VDD VBI VB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB1 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKB2 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM leg, the same as VB
XM9A VCI PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9B VCI PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRC VCI VCI VCX VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRVC1 VCX RVC1 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC2 RVC1 RVC2 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC3 RVC2 RVC3 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC4 RVC3 RVC4 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC5 RVC4 RVC5 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC6 RVC5 RVC6 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC7 RVC6 RVC7 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC8 RVC7 DVC VSS sky130_fd_pr__res_high_po w=1 l=500
XM10 DVC DVC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC VDD VCI VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKC1 VCM NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKC2 VCM NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start-up
* KICK is precharged high while EN is low and left floating when EN rises. The
* injector pulls PG down until M1 conducts and the sense device discharges KICK.
* Nothing recharges it afterwards, so the leg draws no current once started.
* Minimum precharge device
XM17 KICK ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Sense 4/0.5 clears KICK within 1 us once G1 rises
XM18 KICK G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Injector 0.42/8 and its enable, a few microamps, enough to start the loop
* A stronger injector pulls PG near VSS and lifts VB and VCM to 1.7 V at enable.
XM19 PG KICK SINJ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 SINJ ENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Couple KICK to VDD (50 fF) so that a supply ramp with EN already high also starts the loop
XCKICK KICK VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Power-down clamps
* Minimum devices, off while listening
XM21 PG ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 G1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Hold VB and VCM at VSS until the loop has settled
* PG dips to 0.4 V while the loop starts, which would lift VB and VCM to 1.7 V
* for about 2 us. STRT is precharged while EN is low and one NB unit discharges
* 2 pF, so the clamps let go 12 to 23 us after the loop starts.
* The 2 pF returns to VDD, so a supply ramp with EN already high carries STRT up
* with it and the clamps hold through that start too.
XMST1 STRT ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST2 STRT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCST STRT VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* The follower gates are held too, so the followers stay off against the output clamps.
XMKB VB STRT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKC VCM STRT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKBI VBI STRT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKCI VCI STRT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Decouple VB and VCM
* Any kick on NB reaches VB through the stage outputs, the coupling capacitors and the four Rb.
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCVC VCM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Wider clamp for the 2 pF of tail gates on NB
XM23 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
CW_ENB ENB VSS 2f
CW_STRT STRT VSS 2f
CW_ENI ENI VSS 3f
CW_G1 G1 VSS 4f
CW_PG PG VSS 5f
CW_SRC SRC VSS 2f
CW_DVB DVB VSS 1f
CW_VBI VBI VSS 2f
CW_VCI VCI VSS 2f
CW_VBX VBX VSS 1f
CW_VCX VCX VSS 1f
CW_DVC DVC VSS 1f
CW_KICK KICK VSS 1f
CW_SINJ SINJ VSS 1f

.ends hw_ref
