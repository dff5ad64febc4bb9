* hw_rx analog top
.subckt hw_rx VDD VSS EN INP INN VCM DOUT RDY
xref VDD VSS EN PRE NB VB VCM hw_ref
xcore VDD VSS INP INN NB VB PRE T1P T1N T2P T2N ENV hw_core
xslicer VDD VSS ENV NB PRE FAST DOUT hw_slicer
xpre VDD VSS EN NB DOUT PRE FAST RDY hw_pre
.ends hw_rx
