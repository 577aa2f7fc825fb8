.subckt drv_core RFG DRN VDD VBIAS EN VSS
* MODE tied to VBIAS, so the driver always runs in class AB
Xbias VDD VBIAS EN VBIAS VG VCG VSS bias_gen
Xcell RFG DRN VCG VSS drv_cell

* gate feed
* 3.3 kohm: the array puts about 45 ohm on RFG, so the feed takes 1.4 % of the rf input current as in
* pa_core
XRfeed VG RFG VSS rppd w=1u l=12.5u

* cascode gate bypass, two branches
* 10 pF and 1 ohm in all, held small for the MIM budget; against a stiff bypass this costs about 1 dB
* of gain and 0.9 dB of P1dB, which the load-pull figures include
XCbypass1 VCG bypass1 cap_cmim w=57.74u l=57.74u
XRbypass1 bypass1 VSS VSS rppd w=100u l=0.5u
XCbypass2 VCG bypass2 cap_cmim w=57.74u l=57.74u
XRbypass2 bypass2 VSS VSS rppd w=100u l=0.5u
.ends
