.subckt pa_core RFG DRN VDD VBIAS EN MODE VSS
Xbias VDD VBIAS EN MODE VG VCG VSS bias_gen
Xcell RFG DRN VCG VSS power_cell

* gate feed
* 1.0 kohm: 6.5 ns with the 6.5 pF that in_match and the cell put on RFG, and 1.4 % of the rf input current
XRfeed VG RFG VSS rppd w=1u l=3.58u

* cascode gate bypass, one branch for every five units, each of two devices for rule MIM.g
* 48 pF and 0.25 ohm in all: the hv gates draw over 0.1 A of rf current near p1db, and a softer
* cascode gate costs gain and p1db (1 ohm costs 0.6 dB and 0.9 dB)
XCbypass1a VCG bypass1 cap_cmim w=63.64u l=63.64u
XCbypass1b VCG bypass1 cap_cmim w=63.64u l=63.64u
XRbypass1 bypass1 VSS VSS rppd w=200u l=0.5u
XCbypass2a VCG bypass2 cap_cmim w=63.64u l=63.64u
XCbypass2b VCG bypass2 cap_cmim w=63.64u l=63.64u
XRbypass2 bypass2 VSS VSS rppd w=200u l=0.5u
XCbypass3a VCG bypass3 cap_cmim w=63.64u l=63.64u
XCbypass3b VCG bypass3 cap_cmim w=63.64u l=63.64u
XRbypass3 bypass3 VSS VSS rppd w=200u l=0.5u
XCbypass4a VCG bypass4 cap_cmim w=63.64u l=63.64u
XCbypass4b VCG bypass4 cap_cmim w=63.64u l=63.64u
XRbypass4 bypass4 VSS VSS rppd w=200u l=0.5u
.ends
