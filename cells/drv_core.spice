.subckt drv_core RFG DRN VDD VBIAS EN VSS
* MODE tied to VBIAS, so the driver always runs in class AB
Xbias VDD VBIAS EN VBIAS VG VCG VSS bias_gen
Xcell RFG DRN VCG VSS drv_cell

* gate feed
* 3.3 kohm: the array puts about 33 ohm on RFG, so the feed takes 1 % of the rf input current as in
* pa_core
XRfeed VG RFG VSS rppd w=1u l=12.5u

* cascode gate bypass, two branches
* 10 pF and 1 ohm in all, held small for the MIM budget; 75 pH in all resonates the 10 pF at 5.8 GHz,
* which gives back the 1 dB of gain that the bypass's reactance cost; 0.26 ohm for Q = 20 at 5.5 GHz
Lbranch1 VCG branch1 150p
Rbranch1 branch1 coil1 0.26
Lbranch2 VCG branch2 150p
Rbranch2 branch2 coil2 0.26
XCbypass1 coil1 bypass1 cap_cmim w=57.74u l=57.74u
XRbypass1 bypass1 VSS VSS rppd w=100u l=0.5u
XCbypass2 coil2 bypass2 cap_cmim w=57.74u l=57.74u
XRbypass2 bypass2 VSS VSS rppd w=100u l=0.5u
.ends
