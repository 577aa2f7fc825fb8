.subckt in_match2 RFIN RFGD VSS
* shunt arm
* the driver's gate, 31 - j32 ohm in the 26 ohm of its unit gate resistors, needs only this coil against
* the bond; 2.765 ohm for Q = 20 at 5.5 GHz
Lshunt RFIN shunt 1.6n
Rshunt shunt VSS 2.765

* series arm, 8 pF, also the dc block that keeps the driver's gate bias off the pad
XCseries RFIN RFGD cap_cmim w=73.03u l=73.03u

* wire estimate
Cwire RFIN VSS 15f
.ends
