.subckt saupa2 RFIN RFOUT VDD VDDD VBIAS EN VSS VSSD
* the driver and its input match sit on their own ground VSSD, the interstage on the main stage's VSS
* except for its shunt arm at the main gate, which returns to VSSD
Xinput RFIN RFGD VSSD in_match2
Xdriver RFGD DRND VDDD VBIAS EN VSSD drv_core
Xinterstage DRND RFG VDDD VSS VSSD interstage
* MODE tied low, so the main stage runs in deep class AB
Xcore RFG ARRAY_DRN VDD VBIAS EN VSS ARRAY_VSS pa_core
Xwires ARRAY_DRN DRN ARRAY_VSS VSS pa_core_wires
Xoutput DRN RFOUT VDD VSS out_match
.ends
