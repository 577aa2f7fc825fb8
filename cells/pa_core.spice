.subckt pa_core RFG DRN VDD VBIAS EN VSS
Xbias VDD VBIAS EN VG VCG VSS bias_gen
Xcell RFG DRN VCG VSS power_cell

* gate feed
* 2.0 kohm draws about 2 % of the RF input current
XRfeed VG RFG VSS rppd w=1u l=7.5u

* cascode gate bypass
* 12 pF with 5 ohm in series, so the bypass stays a damped ground where its wiring inductance resonates
XCbypass VCG bypass_mid cap_cmim w=90u l=90u
XRbypass bypass_mid VSS VSS rppd w=40u l=0.5u

* wire estimate
Cwire_rfg RFG VSS 50f
Cwire_drn DRN VSS 100f
Cwire_vcg VCG VSS 50f
.ends
