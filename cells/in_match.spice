.subckt in_match RFIN RFG VSS
* damper between the pad and the match
* 0.1 nH and 3.5 pF resonate at 8.5 GHz, so 40 ohm damps the mode near 9 GHz that the input and output
* returns close through the package ground, and leaves about 1 ohm in series at f0
Ldamp RFIN damp_l 0.1n
Rdamp_l damp_l match 0.173
XCdamp RFIN match cap_cmim w=48.35u l=48.35u
XRdamp RFIN match VSS rppd w=20u l=2.81u b=0

* shunt arm
* 0.9 nH and the series arm bring the gate of the extracted array to 50 ohm through the bond and the damper
* 1.555 ohm for Q = 20 at 5.5 GHz
Lshunt match shunt 0.9n
Rshunt shunt VSS 1.555

* series arm
* 5.0 pF, also the dc block that keeps VG off the pad
XCseries match RFG cap_cmim w=58u l=58u

* wire estimate
Cwire RFIN VSS 15f
.ends
