.subckt in_match RFIN RFG VSS
* shunt arm at the pad
* 0.76 nH and the series arm bring the gate (about 8 - j11 ohm) to 50 ohm through the 0.5 nH bond
* 1.313 ohm for Q = 20 at 5.5 GHz
Lshunt RFIN shunt 0.76n
Rshunt shunt VSS 1.313

* series arm
* 5.4 pF, also the dc block that keeps VG off the pad
XCseries RFIN RFG cap_cmim w=60u l=60u

* wire estimate
Cwire RFIN VSS 15f
.ends
