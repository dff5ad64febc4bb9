* Resistor-loaded NMOS pair

.subckt wcd_pair vdd inp inn outp outn tail vss

* loads
xrn vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=50
xrp vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=50

* input pair
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output filter caps
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends wcd_pair
