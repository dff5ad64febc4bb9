# hw_rx model

model/hw_rx_model.va is a behavioural Verilog-A model of hw_rx, compiled by
OpenVAF (`make model`) into build/model/hw_rx_model.osdi. model/extract.py
sets its parameters from block runs at the corner of a command bench and writes
a SPICE file that defines the subcircuit `hw_rx_model` with the ports of hw_rx
(VDD VSS EN INP INN VCM DOUT RDY).

Call it from a command bench as

    python3 model/extract.py --out $SIGNOFF_DIR/hw_rx_model.spice

and `.include` that file in your own decks. The bench must list the cells
hw_ref, hw_core, hw_slicer and hw_pre, and the configuration must load
build/model/hw_rx_model.osdi through `[spice] osdi`. Inside the subcircuit
the nets env, thr, ea, pk, mok and pok can be probed like the nodes of the
same names in hw_slicer. The script takes under a minute at tt on two cores
and exits non-zero when a run fails or a parameter is out of range.

The equations, each parameter and the block run that sets it, the comparison
with the transistors and the records are described in doc/model.rst.
