.subckt in_match2 RFIN RFGD VSS
* shunt arm
* the driver's gate, 11 - j31 ohm in the 7.5 ohm of its unit gate resistors, is brought to 50 ohm by this
* coil and the series coil below; 1.693 ohm for Q = 20 at 5.5 GHz
Lshunt RFIN shunt 0.98n
Rshunt shunt VSS 1.693

* series arm
* 0.33 nH lifts the gate's -j31 ohm to the -j21 ohm that the shunt coil needs; 0.570 ohm for Q = 20
* at 5.5 GHz
* 8 pF, also the dc block that keeps the driver's gate bias off the pad
Lseries RFIN series 0.33n
Rseries series series_r 0.570
XCseries series_r RFGD cap_cmim w=73.03u l=73.03u

* wire estimate
Cwire RFIN VSS 15f
.ends
