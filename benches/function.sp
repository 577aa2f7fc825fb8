saupa whole amplifier from enable at -10 dBm

.include cells/pa_unit.spice
.include cells/power_cell.spice
.include cells/bias_gen.spice
.include cells/pa_core.spice
.include cells/pa_core_wires.spice
.include cells/in_match.spice
.include cells/out_match.spice
.include cells/saupa.spice
.include benches/package.spice

.param f0=5.8g pin=-10 wake=10n rf=2u mode_high=1

* supplies, enable and load
Vsupply supply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 pwl(0 0 {wake} 0 {wake+1n} {vbias})
Renable enable en 1k
Vmode mode_source 0 {mode_high*vbias}
Rmode mode_source mode 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd biasrail vbias chipgnd package

* drive: available power pin from a 50 ohm source, once the bias has woken
Vdrive drive 0 sin(0 {sqrt(0.4*pwr(10, pin/10))} {f0} {rf})
Rsource drive source 50

xdut rfin rfout vdd vbias en mode chipgnd saupa

.options klu method=gear reltol=1e-4
.control
set num_threads=1
save time v(load) i(vsupply) v(xdut.rfg)
tran 1n 2.04u
wrdata function.txt v(load) i(vsupply) v(xdut.rfg)
.endc
.end
