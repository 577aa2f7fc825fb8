.subckt bias_gen VDD VBIAS EN MODE VG VCG VSS

* enable buffers
XMinvp1 en_bar EN VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMinvn1 en_bar EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinvp2 en_buf en_bar VBIAS VBIAS sg13_lv_pmos w=2u l=0.13u
XMinvn2 en_buf en_bar VSS VSS sg13_lv_nmos w=1u l=0.13u

* mode buffers
XMmodep1 mode_bar MODE VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMmoden1 mode_bar MODE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMmodep2 mode_buf mode_bar VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMmoden2 mode_buf mode_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* constant-gm reference
* large pairs, because reference mismatch moves the stack current one for one
XMref1 ngate ngate VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMref2 pgate ngate rsource VSS sg13_lv_nmos w=64u l=2u ng=16
XRref rsource VSS VSS rppd w=1u l=9u
XMref3 pgate pgate VBIAS VBIAS sg13_lv_pmos w=16u l=1u ng=4
XMref4 ngate pgate VBIAS VBIAS sg13_lv_pmos w=16u l=1u ng=4

* start-up
XMsense kick ngate VSS VSS sg13_lv_nmos w=2u l=1u
XMpullup kick en_bar VBIAS VBIAS sg13_lv_pmos w=0.5u l=10u
XMkickoff kick en_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMstart pgate kick ngate VSS sg13_lv_nmos w=1u l=0.5u

* threshold reference
* XMvt1 runs in weak inversion, so its gate-source voltage falls with temperature and rises with the
* threshold corner, against the rppd corner
XMvt1 follow vth VSS VSS sg13_lv_nmos w=30u l=2u ng=6
XRvt vth VSS VSS rppd w=1u l=18u
* wide, so the PMOS pair keeps its headroom with VBIAS at 1.08 V
XMvt2 pvt follow vth VSS sg13_lv_nmos w=160u l=0.5u ng=32
XMvt3 pvt pvt VBIAS VBIAS sg13_lv_pmos w=32u l=1u ng=4
XMvt4 follow pvt VBIAS VBIAS sg13_lv_pmos w=32u l=1u ng=4
* a trickle from the constant-gm reference starts this loop
XMvtstart pvt ngate VSS VSS sg13_lv_nmos w=1u l=4u

* references off
XMngateoff ngate en_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpgateoff pgate en_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMfollowoff follow en_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpvtoff pvt en_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u

* supply sense
* the divider ratio ignores the resistor corner; the thick-oxide device at 1.05 V of gate sits near its
* zero-temperature point, so its current rises with VDD and with the process speed alone
XRtop VDD tap VSS rppd w=0.5u l=171u
XRbottom tap divider_foot VSS rppd w=0.5u l=213.5u
* 1 kohm on at 1.08 V of gate, 1 % of the bottom arm, so the divider draws nothing with EN low
XMdivideron divider_foot en_buf VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
XCtap tap VSS cap_cmim w=36u l=36u
XMsupply sensed tap VSS VSS sg13_hv_nmos w=16u l=2u ng=4
XMsupplyon psupply en_buf sensed VSS sg13_lv_nmos w=4u l=0.13u
XMsupplydiode psupply psupply VBIAS VBIAS sg13_lv_pmos w=32u l=1u ng=4
XMpsupplyoff psupply en_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u

* gate bias replica
* at tt a quarter of the replica current comes from the supply sense, a fifth from the constant-gm
* reference and the rest from the threshold reference; the supply sense lifts the stack from 45 mA at
* fast, 85 C and 1.8 V, where the compression sets the ceiling, to 51 mA at 2.0 V, where the lv gate
* sets the floor, and the threshold share keeps 28 mA at slow, -20 C; a larger supply share would
* starve slow, 85 C and a larger resistor share would spread the passive corners further
* each feed is a mirror of its reference's unit fingers, and MODE low cuts the same share of every feed,
* so the deep class-AB current keeps the class-AB current's trend over process, supply and temperature;
* the single stage's lv gate holds no cut at all when driven 3 dB past its own P1dB, so the cut of 56 %
* of the current is the two-stage amplifier's to set, by finger count
XMmirror VG pgate VBIAS VBIAS sg13_lv_pmos w=36u l=1u ng=9
XMmirrormode VG pgate_mode VBIAS VBIAS sg13_lv_pmos w=36u l=1u ng=9
XMvtmirror VG pvt VBIAS VBIAS sg13_lv_pmos w=96u l=1u ng=12
XMvtmirrormode VG pvt_mode VBIAS VBIAS sg13_lv_pmos w=88u l=1u ng=11
XMsupplymirror VG psupply VBIAS VBIAS sg13_lv_pmos w=48u l=1u ng=6
XMsupplymirrormode VG psupply_mode VBIAS VBIAS sg13_lv_pmos w=48u l=1u ng=6

XMreplica VG VG VSS VSS sg13_lv_nmos w=30u l=0.13u ng=12
XCvg VG VSS cap_cmim w=50u l=50u
XMvgoff VG en_bar VSS VSS sg13_lv_nmos w=2u l=0.13u

* mode switches
* the cut fingers' gates are switched, not their drains, so they carry no current through a switch and
* match the kept fingers exactly in MODE high
XMmirrorpassn pgate mode_buf pgate_mode VSS sg13_lv_nmos w=1u l=0.13u
XMmirrorpassp pgate mode_bar pgate_mode VBIAS sg13_lv_pmos w=1u l=0.13u
XMmirrormodeoff pgate_mode mode_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMvtpassn pvt mode_buf pvt_mode VSS sg13_lv_nmos w=1u l=0.13u
XMvtpassp pvt mode_bar pvt_mode VBIAS sg13_lv_pmos w=1u l=0.13u
XMvtmodeoff pvt_mode mode_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMsupplypassn psupply mode_buf psupply_mode VSS sg13_lv_nmos w=1u l=0.13u
XMsupplypassp psupply mode_bar psupply_mode VBIAS sg13_lv_pmos w=1u l=0.13u
XMsupplymodeoff psupply_mode mode_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u

* cascode gate
* about 0.3 mA charges the 48 pF bypass in 0.3 us; the source follows the constant-gm reference, so VCG
* never leads VG
XMsink sink ngate VSS VSS sg13_lv_nmos w=12u l=2u ng=3
XMsinkcasc pmaster en_buf sink VSS sg13_hv_nmos w=10u l=0.45u
XMpmaster pmaster pmaster VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4
XMpout VCG pmaster VDD VDD sg13_hv_pmos w=400u l=0.5u ng=40
* shunt clamp at the sense current's drop across XRclamp plus the gate-source voltage of XMclamp
* the constant-gm share of the sense current lifts the level with temperature (1.62 V at fast, -20 C,
* 1.73 V at tt, 1.82 V at fast, 85 C); below the level the clamp draws only the sense current, so with
* 1.8 V of supply VCG sits within 0.05 V of VDD
XRclamp VCG clamp VSS rppd w=0.5u l=90u
XMclampptat clamp ngate VSS VSS sg13_lv_nmos w=4u l=2u
XMclampvt clamp vth VSS VSS sg13_lv_nmos w=4u l=2u
XMclamp VCG clamp VSS VSS sg13_hv_nmos w=80u l=0.45u ng=16
* 150 kohm holds VCG low while VDD rises before VBIAS, when no switch has gate drive
XRvcgpull VCG VSS VSS rppd w=0.5u l=300u
XMvcgoff VCG en_bar VSS VSS sg13_hv_nmos w=2u l=0.45u

* bias rail decoupling
* 10 pF with 2 ohm holds VBIAS to the local ground, which bounces 0.1 V with the rf current in the 50 pH
* downbonds, so no lv device sees the bounce on top of 1.32 V
XCvbias1 VBIAS vbias_decouple cap_cmim w=56.57u l=56.57u
XCvbias2 VBIAS vbias_decouple cap_cmim w=56.57u l=56.57u
XRvbias vbias_decouple VSS VSS rppd w=40u l=0.5u
.ends
