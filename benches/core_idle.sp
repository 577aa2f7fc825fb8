pa_core quiescent stack current after a rail ramp

.include cells/pa_unit.spice
.include cells/power_cell.spice
.include cells/bias_gen.spice
.include cells/pa_core.spice

.options method=gear reltol=1e-4

* supplies and enable
Vvdd vdd_source 0 PWL(0 0 1u {vdd})
Vvbias vbias_source 0 PWL(0 0 1u {vbias})
Ven en_source 0 PWL(0 0 1u {vbias})
Lvdd vdd_source vdd 1n
Lvbias vbias_source vbias 1n
Ren en_source en 1k

* drain feed, and 50 ohm terminations through dc blocks
Ldrain vdd drn 1n
Cdrn drn drn_load 10p
Rdrn drn_load 0 50
Crfg rfg rfg_source 10p
Rrfg rfg_source 0 50

xdut rfg drn vdd vbias en 0 pa_core

.control
set num_threads=1
save i(ldrain) v(xdut.vg) v(xdut.vcg)
tran 2n 8u 0 5n
meas tran istack avg i(ldrain) from=7u to=8u
meas tran vg avg v(xdut.vg) from=7u to=8u
meas tran vcg avg v(xdut.vcg) from=7u to=8u
let istack_ma = istack*1e3
echo "istack_ma = $&istack_ma"
echo "vg_v = $&vg"
echo "vcg_v = $&vcg"
.endc
.end
