pa_core quiescent stack current after a rail ramp, in MODE high and then MODE low

.include cells/pa_unit.spice
.include cells/power_cell.spice
.include cells/bias_gen.spice
.include cells/pa_core.spice

.options klu method=gear reltol=1e-4

* supplies, enable and mode
Vvdd vdd_source 0 PWL(0 0 1u {vdd})
Vvbias vbias_source 0 PWL(0 0 1u {vbias})
Ven en_source 0 PWL(0 0 1u {vbias})
Lvdd vdd_source vdd 1n
Lvbias vbias_source vbias 1n
Ren en_source en 1k
Vmode mode_source 0 PWL(0 0 1u {vbias} 8u {vbias} 8.001u 0)
Rmode mode_source mode 1k

* drain feed, and 50 ohm terminations through dc blocks
Ldrain vdd drn 1n
Cdrn drn drn_load 10p
Rdrn drn_load 0 50
Crfg rfg rfg_source 10p
Rrfg rfg_source 0 50

xdut rfg drn vdd vbias en mode 0 pa_core

.control
set num_threads=1
save i(ldrain) v(xdut.vg) v(xdut.vcg)
tran 2n 12u 0 5n
meas tran istack avg i(ldrain) from=7u to=8u
meas tran vg avg v(xdut.vg) from=7u to=8u
meas tran vcg avg v(xdut.vcg) from=7u to=8u
meas tran istack_low avg i(ldrain) from=11u to=12u
meas tran vg_low avg v(xdut.vg) from=11u to=12u
let istack_ma = istack*1e3
let istack_low_ma = istack_low*1e3
let mode_low_share = istack_low/istack
echo "istack_ma = $&istack_ma"
echo "istack_low_ma = $&istack_low_ma"
echo "mode_low_share = $&mode_low_share"
echo "vg_low_v = $&vg_low"
echo "vg_v = $&vg"
echo "vcg_v = $&vcg"
.endc
.end
