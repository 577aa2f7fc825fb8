* written by layout/pa_core.py (make layout) from the drawn drain and ground buses
* kbus is the estimated coupling of the two buses, a parameter so that benches can set it to 0
.param kbus=0.516
.subckt pa_core_wires ARRAY_DRN DRN ARRAY_VSS VSS
Ldrain DRN drain_wire 0.0152n
Rdrain drain_wire ARRAY_DRN 0.03026
Lground VSS ground_wire 0.0152n
Rground ground_wire ARRAY_VSS 0.03329
Kbuses Ldrain Lground {kbus}
.ends
