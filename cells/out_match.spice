.subckt out_match DRN RFOUT VDD VSS
* choke, resonates the drain and the trap at f0, kept short for its dc drop
Lchoke VDD choke 0.30n
Rchoke choke DRN 0.518

* 2f0 trap, 0.43 pF resonant at 11.6 GHz with 0.42 nH and the core's bus loop, at the array's drains
Ltrap DRN trap 0.42n
Rtrap trap trap_r 0.727
* 10 ohm damps the drain resonance near 9 GHz, where the shared ground pulls K under 1
XRtrap trap_r trap_c VSS rppd w=20u l=0.5u b=0
XCtrap trap_c VSS cap_cmim w=16.9u l=16.9u

* high-pass l-section with the dc block in series, 12 ohm at f0 through pad and bond
XCblock DRN RFOUT cap_cmim w=28.8u l=28.8u
Lshunt RFOUT shunt 0.876n
Rshunt shunt VSS 1.513

* supply bypass, 40 pF so the snubber costs little at f0
XCbypass1 VDD VSS cap_cmim w=73.34u l=73.34u
XCbypass2 VDD VSS cap_cmim w=73.34u l=73.34u
XCbypass3 VDD VSS cap_cmim w=73.34u l=73.34u
XCbypass4 VDD VSS cap_cmim w=73.34u l=73.34u
XCbypass5 VDD VSS cap_cmim w=73.34u l=73.34u

* snubber, 5 ohm and 60 pF damp the 1 nH supply bond against the bypass
XRsnub VDD snub VSS rppd w=40u l=0.5u b=0
XCsnub1 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub2 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub3 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub4 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub5 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub6 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub7 snub VSS cap_cmim w=71.02u l=71.02u
XCsnub8 snub VSS cap_cmim w=71.02u l=71.02u

* wire estimate
Cwire_drn DRN VSS 20f
Cwire_out RFOUT VSS 10f
.ends
