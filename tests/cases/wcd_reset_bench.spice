wcd bench that resets the circuit

xr1 a 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
va a 0 {vdd}

.control
* reload the circuit, which drops every alter
reset
op
let ia = -i(va) * 1e6
echo "ia_ua = $&ia"
.endc
.end
