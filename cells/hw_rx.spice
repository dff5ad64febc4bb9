* hw_rx analog top
.subckt hw_rx VDD VSS EN INP INN VCM DOUT RDY
xref VDD VSS EN NB VB VCM hw_ref
xcore VDD VSS EN INP INN NB VB PRE PRET T1P T1N T2P T2N ENV hw_core
xslicer VDD VSS EN ENV NB PRET PTIE FAST DOUT hw_slicer
xpre VDD VSS EN NB DOUT PRE PRET PTIE FAST RDY hw_pre
.ends hw_rx
