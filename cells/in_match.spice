.subckt in_match RFIN RFG VSS
* shunt arm at the pad
* 0.8 nH and the series arm bring the gate of the extracted array to 50 ohm through the 0.5 nH bond
* 1.384 ohm for Q = 20 at 5.5 GHz
Lshunt RFIN shunt 0.8n
Rshunt shunt VSS 1.384

* series arm
* 5.0 pF, also the dc block that keeps VG off the pad
XCseries RFIN RFG cap_cmim w=58u l=58u

* wire estimate
Cwire RFIN VSS 15f
.ends
