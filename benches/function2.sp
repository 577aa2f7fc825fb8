saupa2 whole amplifier from enable at -25 dBm

.include cells/pa_unit.spice
.include cells/bias_gen.spice
.include cells/drv_unit.spice
.include cells/drv_cell.spice
.include cells/drv_core.spice
.include cells/pa_core.spice
.include cells/pa_core_wires.spice
.include cells/in_match2.spice
.include cells/interstage.spice
.include cells/out_match.spice
.include cells/saupa2.spice
.include benches/package2.spice

* -25 dBm keeps both stages linear at the two-stage gain
.param f0=5.8g pin=-25 wake=10n rf=2u

* supplies, enable and load
Vsupply supply 0 {vdd}
Vdriversupply driversupply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 pwl(0 0 {wake} 0 {wake+1n} {vbias})
Renable enable en 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd driversupply vddd biasrail vbias chipgnd drivergnd package2

* drive: available power pin from a 50 ohm source, once the bias has woken
Vdrive drive 0 sin(0 {sqrt(0.4*pwr(10, pin/10))} {f0} {rf})
Rsource drive source 50

xdut rfin rfout vdd vddd vbias en chipgnd drivergnd saupa2

.options klu method=gear reltol=1e-4
.control
set num_threads=1
save time v(load) i(vsupply) i(vdriversupply) v(xdut.rfg)
tran 1n 2.04u

* both supplies in the one current column
let isupply = i(vsupply) + i(vdriversupply)
wrdata function.txt v(load) isupply v(xdut.rfg)
.endc
.end
