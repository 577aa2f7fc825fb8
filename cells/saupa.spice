.subckt saupa RFIN RFOUT VDD VBIAS EN MODE VSS
* the chip ground is VSS because ngspice ties any net named gnd to its global ground
Xinput RFIN RFG VSS in_match
Xcore RFG ARRAY_DRN VDD VBIAS EN MODE ARRAY_VSS pa_core
* drain and ground buses of the drawn core, which the extraction leaves out
Xwires ARRAY_DRN DRN ARRAY_VSS VSS pa_core_wires
Xoutput DRN RFOUT VDD VSS out_match
.ends
