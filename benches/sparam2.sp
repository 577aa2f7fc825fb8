saupa2 small-signal s-parameters from 0.5 to 20 GHz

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

* supplies and enable
Vsupply supply 0 {vdd}
Vdriversupply driversupply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 {vbias}
Renable enable en 1k

* 50 ohm ports behind the rf bonds
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
xpackage port1 rfin rfout port2 supply vdd driversupply vddd biasrail vbias chipgnd drivergnd package2

xdut rfin rfout vdd vddd vbias en chipgnd drivergnd saupa2

.control
set num_threads=1

* operating point that the sp analysis linearises
op
let idd_ma = -1e3*i(vsupply)
let idd_driver_ma = -1e3*i(vdriversupply)
let vg_v = v(xdut.xcore.vg)
let vg_driver_v = v(xdut.xdriver.vg)
print idd_ma idd_driver_ma vg_v vg_driver_v
wrdata op.txt idd_ma idd_driver_ma

* 25 MHz steps, so 5.15, 5.8 and 5.85 GHz are points of the sweep
sp lin 781 0.5g 20g
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
