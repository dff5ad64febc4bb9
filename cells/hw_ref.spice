* hw_ref current reference

.subckt hw_ref VDD VSS EN PRE NB VB VCM

* Enable and precharge buffers
* Minimum width at L = 0.5 to keep their leakage low at ff_hot
XMEN1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2P ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN2N ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRE1P PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRE1N PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRE2P PREI PREB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRE2N PREI PREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* and 10 % on the boost bias unit; all PG devices moved together to keep the ratios.
XM3 G1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NB diode
* One unit into the 4/2 diode that every tail and sink of the chain copies
XM5 NB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VB leg
* Two units into a 4/1 replica, the density of a 20/1 input device at 1 uA,
* and eight resistor units for about 0.25 V above its VGS
XM7A VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7B VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRVB1 VB RVB1 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB2 RVB1 RVB2 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB3 RVB2 RVB3 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB4 RVB3 RVB4 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB5 RVB4 RVB5 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB6 RVB5 RVB6 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB7 RVB6 RVB7 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVB8 RVB7 DVB VSS sky130_fd_pr__res_high_po w=1 l=500
XM8 DVB DVB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM leg
XM9A VCM PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9B VCM PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRVC1 VCM RVC1 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC2 RVC1 RVC2 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC3 RVC2 RVC3 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC4 RVC3 RVC4 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC5 RVC4 RVC5 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC6 RVC5 RVC6 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC7 RVC6 RVC7 VSS sky130_fd_pr__res_high_po w=1 l=500
XRVC8 RVC7 DVC VSS sky130_fd_pr__res_high_po w=1 l=500
XM10 DVC DVC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Boost reference
* The boost sources sit on their own gate node PB, so that switching them never
* disturbs PG. PB is fed from one PG unit through self-cascoded NMOS mirrors.
* The upper 0.42/8 device, 38 x weaker than the 4/2, holds MBR and every MBS at
* the same drain voltage. That removes most of the drain-induced error of L = 2
* at 25 nA/um (17 % per volt) without a bias that the boost could pull down.
XMBP BRG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBC BRG BRG BRX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBR BRX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Boost bias
* Ten copies of the reference pair give 1 uA into the PB diode while PRE is high
XMBS01 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS02 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS03 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS04 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS05 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS06 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS07 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS08 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS09 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBS10 BSX BRG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBK01 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK02 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK03 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK04 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK05 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK06 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK07 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK08 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK09 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBK10 BSD BRG BSX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Minimum switch, its drop sits under the cascode
XMBSW PB PREI BSD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PB diode 20/4 at 1 uA, the PG density, where pfet_01v8 no longer narrows
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Pull-up 2/0.5 turns the boost sources off fast at the end of PRE
XMPBU PB PREI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VB boost leg
* Five PB units give 25 x the leg current into 25 replicas and R/25, so VB
* moves by only a few mV when the boost is switched in
XM11A VB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11B VB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11C VB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11D VB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM11E VB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRVBB VB DVBB VSS sky130_fd_pr__res_high_po w=1 l=158.5
XM12_01 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_02 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_03 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_04 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_05 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_06 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_07 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_08 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_09 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_10 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_11 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_12 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_13 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_14 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_15 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_16 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_17 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_18 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_19 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_20 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_21 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_22 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_23 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_24 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12_25 DVBB DVBB SVBB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Foot switch with full gate drive, 1 mV at 5 uA
XM13 SVBB PREI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCM boost leg
XM14A VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14B VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14C VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14D VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM14E VCM PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRVCB VCM DVCB VSS sky130_fd_pr__res_high_po w=1 l=158.5
XM15_01 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_02 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_03 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_04 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_05 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_06 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_07 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_08 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_09 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_10 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_11 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_12 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_13 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_14 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_15 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_16 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_17 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_18 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_19 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_20 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_21 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_22 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_23 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_24 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15_25 DVCB DVCB SVCB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM16 SVCB PREI VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* PG dips to 0.4 V while the loop starts, which pulls PB down and lifts VB and
* VCM to 1.7 V for about 2 us, and PB settles within 4 us. STRT is precharged
* while EN is low and one NB unit discharges 2 pF, so the clamps let go about
* 8 us after the loop starts.
XMST1 STRT ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST2 STRT NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCST STRT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMKB VB STRT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKC VCM STRT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decouple VB and VCM
* Both legs are about 1.5 Mohm, so without a capacitor any kick on NB reaches VB
* through the stage outputs, the coupling capacitors and the four Rb.
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCVC VCM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Hold the boost gate PB at VDD in power-down
* Left floating, PB sits near VSS at enable and the boost sources lift VB and
* VCM to 1.7 V, which charges every coupling, hold and threshold node.
XM24 PB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Wider clamp for the 2 pF of tail gates on NB
XM23 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
CW_ENB ENB VSS 2f
CW_STRT STRT VSS 2f
CW_ENI ENI VSS 3f
CW_PREB PREB VSS 2f
CW_PREI PREI VSS 4f
CW_G1 G1 VSS 4f
CW_PG PG VSS 5f
CW_SRC SRC VSS 2f
CW_BRG BRG VSS 1f
CW_BRX BRX VSS 1f
CW_BSX BSX VSS 1f
CW_BSD BSD VSS 1f
CW_PB PB VSS 5f
CW_DVB DVB VSS 1f
CW_DVC DVC VSS 1f
CW_DVBB DVBB VSS 2f
CW_DVCB DVCB VSS 2f
CW_SVBB SVBB VSS 1f
CW_SVCB SVCB VSS 1f
CW_KICK KICK VSS 1f
CW_SINJ SINJ VSS 1f

.ends hw_ref
