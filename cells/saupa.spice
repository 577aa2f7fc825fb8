.subckt saupa RFIN RFOUT VDD VBIAS EN VSS
* the chip ground is VSS because ngspice ties any net named gnd to its global ground
Xinput RFIN RFG VSS in_match
Xcore RFG DRN VDD VBIAS EN VSS pa_core
Xoutput DRN RFOUT VDD VSS out_match
.ends
