* hw_core gain and detector, the drawn leaf
.subckt hw_core VDD VSS EN INP INN NB VB PRE PRET T1P T1N T2P T2N ENV
xgain VDD VSS INP INN NB VB PRE T1P T1N T2P T2N hw_gain
* the summing shorts stay on through PRET, so ENV keeps a low impedance while THR is tied to it
xdet VDD VSS EN INP INN T1P T1N T2P T2N NB PRET ENV hw_det
.ends hw_core
