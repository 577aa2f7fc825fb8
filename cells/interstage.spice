.subckt interstage DRND RFG VDDD VSS VSSD
* choke, resonates the driver's drain and sets its 38 ohm load with the arms below
Lchoke VDDD choke 0.90n
Rchoke choke DRND 1.555

* series arm, also the dc block between the driver's drain and the main gate bias
XCseries DRND RFG cap_cmim w=36.3u l=36.3u

* shunt arm at the main gate
* the gate, 10.5 - j17.6 ohm in deep class AB, is 40 ohm in parallel form, so without this coil the series
* arm could not bring the driver's load under 40 ohm
* 8 pF keeps the gate bias off the coil; 1.296 ohm for Q = 20 at 5.5 GHz
* the arm returns to the driver's ground VSSD: on VSS the main stage's output current through the VSS
* downbonds would drive the main gate through it, which pulled K with no bus coupling to 0.45 at fast
Lshunt RFG shunt 0.75n
Rshunt shunt shunt_c 1.296
XCshunt shunt_c VSSD cap_cmim w=73.03u l=73.03u

* driver supply bypass
XCbypass1 VDDD VSS cap_cmim w=73.03u l=73.03u
XCbypass2 VDDD VSS cap_cmim w=73.03u l=73.03u

* snubber, 8 ohm and 24 pF damp the 1 nH driver supply bond against the 16 pF bypass
XRsnub VDDD snub VSS rppd w=25u l=0.5u b=0
XCsnub1 snub VSS cap_cmim w=73.03u l=73.03u
XCsnub2 snub VSS cap_cmim w=73.03u l=73.03u
XCsnub3 snub VSS cap_cmim w=73.03u l=73.03u

* wire estimate
Cwire_drn DRND VSS 15f
Cwire_rfg RFG VSS 15f
.ends
