saupa2 kick and ring at three drive levels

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

.param f0=5.8g pin=-12 driven=0 tkick=30n

* supplies, enable and load
Vsupply supply 0 {vdd}
Vdriversupply driversupply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 {vbias}
Renable enable en 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd driversupply vddd biasrail vbias chipgnd drivergnd package2

Vdrive drive 0 sin(0 {driven*sqrt(0.4*pwr(10, pin/10))} {f0})
Rsource drive source 50

xdut rfin rfout vdd vddd vbias en chipgnd drivergnd saupa2

* kick, 20 mA for 30 ps into the driver's drain once the bias has settled under drive
* ngspice lets an element outside saupa2 name its inner node, so the product cell is kicked unchanged
Ikick drivergnd xdut.drnd pulse(0 20m {tkick} 10p 10p 20p 1)

.options klu method=gear reltol=1e-4
.control
set num_threads=1
save time v(load)

tran 2p 72n 0 4p
wrdata kick_quiet.txt v(load)

* drive levels in available dBm, from the pout staircase of saupa2 at fast, -20 C: the step of greatest
* gain, then 3 dB past the input P1dB
alterparam driven = 1
alterparam pin = -12
reset
tran 2p 72n 0 4p
wrdata kick_gain.txt v(load)

alterparam pin = -1.2
reset
tran 2p 72n 0 4p
wrdata kick_compressed.txt v(load)
.endc
.end
