.subckt in_match RFIN RFG VSS
* shunt arm at the pad
* 0.66 nH and the series arm bring the gate of the 1.2 mm array to 50 ohm through the 0.5 nH bond
* 1.142 ohm for Q = 20 at 5.5 GHz
Lshunt RFIN shunt 0.66n
Rshunt shunt VSS 1.142

* series arm
* 4.5 pF, also the dc block that keeps VG off the pad
XCseries RFIN RFG cap_cmim w=55u l=55u

* wire estimate
Cwire RFIN VSS 15f
.ends
