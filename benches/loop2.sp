saupa2 stability of each stage at the nodes between blocks, 0.5 to 20 GHz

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
.include benches/package2.spice

* saupa2 with each node between blocks cut in two
* a 1 kH coil carries the dc across each cut and is open from 0.5 GHz up, so both halves keep their bias,
* and the 1 mohm resistor beside it joins the halves except at the cut under test
* the block lines must follow cells/saupa2.spice, which loop2_post.py checks
.subckt saupa2_cut RFIN RFOUT VDD VDDD VBIAS EN VSS VSSD
Xinput RFIN gate_left VSSD in_match2
Xdriver gate_right driver_drain_left VDDD VBIAS EN VSSD drv_core
Xinterstage driver_drain_right main_gate_left VDDD VSS VSSD interstage
Xcore main_gate_right ARRAY_DRN VDD VBIAS EN VSS ARRAY_VSS pa_core
Xwires ARRAY_DRN drain_left ARRAY_VSS VSS pa_core_wires
Xoutput drain_right RFOUT VDD VSS out_match

* cuts
Lcut_gate gate_left gate_right 1k
Rjoin_gate gate_left gate_right 1m
Lcut_driver_drain driver_drain_left driver_drain_right 1k
Rjoin_driver_drain driver_drain_left driver_drain_right 1m
Lcut_main_gate main_gate_left main_gate_right 1k
Rjoin_main_gate main_gate_left main_gate_right 1m
Lcut_drain drain_left drain_right 1k
Rjoin_drain drain_left drain_right 1m

* test currents, each from the ground of the stage whose terminal the node is
Iinject_gate_left VSSD gate_left dc 0 ac 0
Iinject_gate_right VSSD gate_right dc 0 ac 0
Iinject_driver_drain_left VSSD driver_drain_left dc 0 ac 0
Iinject_driver_drain_right VSSD driver_drain_right dc 0 ac 0
Iinject_main_gate_left VSS main_gate_left dc 0 ac 0
Iinject_main_gate_right VSS main_gate_right dc 0 ac 0
Iinject_drain_left VSS drain_left dc 0 ac 0
Iinject_drain_right VSS drain_right dc 0 ac 0
.ends

* supplies and enable
Vsupply supply 0 {vdd}
Vdriversupply driversupply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 {vbias}
Renable enable en 1k

* 50 ohm terminations behind the rf bonds
Rsource source 0 50
Rload load 0 50
xpackage source rfin rfout load supply vdd driversupply vddd biasrail vbias chipgnd drivergnd package2

xdut rfin rfout vdd vddd vbias en chipgnd drivergnd saupa2_cut

.control
set num_threads=1

op
let idd_ma = -1e3*i(vsupply)
let idd_driver_ma = -1e3*i(vdriversupply)
wrdata op.txt idd_ma idd_driver_ma

* one cut at a time, each half driven in turn
* the node voltage per ampere of test current is the impedance of that half
foreach node gate driver_drain main_gate drain
  alter r.xdut.rjoin_$node = 1e12
  foreach side left right
    alter @i.xdut.iinject_{$node}_{$side}[acmag] = 1
    ac lin 781 0.5g 20g
    wrdata loop_{$node}_{$side}.txt v(xdut.{$node}_{$side}) v(chipgnd) v(drivergnd)
    alter @i.xdut.iinject_{$node}_{$side}[acmag] = 0
  end
  alter r.xdut.rjoin_$node = 1m
end
.endc
.end
