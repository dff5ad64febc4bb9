* Hierarchy for the netlist walker

.param wglobal=2

.subckt wcd_leaf a b c wn=1 ln=0.5
.param lr = {ln*20}
xm1 a b c c sky130_fd_pr__pfet_01v8 w={wn} l={ln} mult=2
+ ad=0.3 as=0.3 pd=2.6 ps=2.6
xr1 a c c sky130_fd_pr__res_xhigh_po w=0.35 l={lr} ; body only
.ends wcd_leaf

.SUBCKT WCD_MID A B C PARAMS: SCALE=1
X1 A B C WCD_LEAF WN={2*scale}
X2 A B C wcd_leaf wn = {wglobal} ln = 1
XC3 A C sky130_fd_pr__cap_mim_m3_1 W=5 L=4 MULT=3
XR4 A C C sky130_fd_pr__res_high_po w=1 l=20 mult=2
.ENDS
