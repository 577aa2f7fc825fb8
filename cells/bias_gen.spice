.subckt bias_gen VDD VBIAS EN VG VCG VSS

* enable buffers
XMinvp1 en_bar EN VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u
XMinvn1 en_bar EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinvp2 en_buf en_bar VBIAS VBIAS sg13_lv_pmos w=2u l=0.13u
XMinvn2 en_buf en_bar VSS VSS sg13_lv_nmos w=1u l=0.13u

* constant-gm reference
* large pairs, because reference mismatch moves the stack current one for one
XMref1 ngate ngate VSS VSS sg13_lv_nmos w=16u l=2u ng=4
XMref2 pgate ngate rsource VSS sg13_lv_nmos w=64u l=2u ng=16
* 2.4 kohm gives 41 uA at tt
XRref rsource VSS VSS rppd w=1u l=9u
XMref3 pgate pgate VBIAS VBIAS sg13_lv_pmos w=16u l=1u ng=4
XMref4 ngate pgate VBIAS VBIAS sg13_lv_pmos w=16u l=1u ng=4

* start-up
XMsense kick ngate VSS VSS sg13_lv_nmos w=2u l=1u
XMpullup kick en_bar VBIAS VBIAS sg13_lv_pmos w=0.5u l=10u
XMkickoff kick en_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMstart pgate kick ngate VSS sg13_lv_nmos w=1u l=0.5u

* reference off
XMngateoff ngate en_bar VSS VSS sg13_lv_nmos w=1u l=0.13u
XMpgateoff pgate en_buf VBIAS VBIAS sg13_lv_pmos w=1u l=0.13u

* gate bias replica
* 21 times the reference branch for 37.8 mA in the stack at tt, a little over 20 times so the drive at
* P1dB + 3 dB is lower, and short of 22 times, which brings pq over mismatch near 80 mW
XMmirror VG pgate VBIAS VBIAS sg13_lv_pmos w=336u l=1u ng=84
* 12 unit fingers against 480 in the power cell, whose mid node sits about 0.2 V above VG and so draws
* about 8 % more than the ratio gives
XMreplica VG VG VSS VSS sg13_lv_nmos w=30u l=0.13u ng=12
XCvg VG VSS cap_cmim w=50u l=50u
XMvgoff VG en_bar VSS VSS sg13_lv_nmos w=2u l=0.13u

* cascode gate
XMsink sink ngate VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XMsinkcasc pmaster en_buf sink VSS sg13_hv_nmos w=10u l=0.45u
* the source PMOS is wide because it has at most 0.12 V of headroom
XMpmaster pmaster pmaster VDD VDD sg13_hv_pmos w=20u l=1u ng=2
XMpout VCG pmaster VDD VDD sg13_hv_pmos w=100u l=1u ng=10
* an hv diode over two narrow lv diodes, so VCG tracks the cascode threshold at fast
* at slow and tt the stack asks for more than the rail gives, so XMpout runs in triode and VCG sits
* 0.04 to 0.06 V under VDD, and the extra cascode overdrive is worth about 1 dB of P1dB at slow
XMhvdiode VCG VCG fixed VSS sg13_hv_nmos w=50u l=0.45u ng=10
XMfixedupper fixed fixed fixed_mid VSS sg13_lv_nmos w=5u l=1u ng=2
XMfixedlower fixed_mid fixed_mid VSS VSS sg13_lv_nmos w=5u l=1u ng=2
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
