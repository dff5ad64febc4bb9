* hw_rx analog top
.subckt hw_rx VDD VSS EN INP INN VCM DOUT RDY
xref VDD VSS EN NB VB VCM hw_ref
* the summing shorts open with PRE, so ENV settles in its listening state while PRET holds the capture
xcore VDD VSS ENC INP INN NB VB PRE PRE T1P T1N T2P T2N ENV hw_core
xslicer VDD VSS ENC ENV NB PRET PTIE FAST DOUT hw_slicer
xpre VDD VSS EN NB VB DOUT PRE PRET PTIE FAST RDY ENC hw_pre
.ends hw_rx
