saupa2 idle bench with rail ramps, enable edges and power-down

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

.options klu method=gear reltol=1e-4

* supplies and enable
* both supplies fall at 12.5 us and return at 14 us, ahead of VBIAS at 16 us
Vvdd vdd_source 0 PWL(0 0 1u {vdd} 12.5u {vdd} 13u 0 14u 0 15u {vdd} 21u {vdd})
Vvddd vddd_source 0 PWL(0 0 1u {vdd} 12.5u {vdd} 13u 0 14u 0 15u {vdd} 21u {vdd})
Vvbias vbias_source 0 PWL(0 0 1u {vbias} 12.5u {vbias} 13u 0 16u 0 17u {vbias} 21u {vbias})
Ven en_source 0 PWL(0 0 1u {vbias} 5u {vbias} 5.001u 0 9u 0 9.001u {vbias} 12u {vbias} 12.001u 0 18u 0 18.001u {vbias} 21u {vbias})
Ren en_source en 1k

* terminations
Rsource rfin_bond 0 50
Rload rfout_bond 0 50
xpackage rfin_bond rfin rfout rfout_bond vdd_source vdd vddd_source vddd vbias_source vbias chipgnd drivergnd package2

xdut rfin rfout vdd vddd vbias en chipgnd drivergnd saupa2

.control
set num_threads=1
save l.xdut.xoutput.lchoke#branch l.xdut.xinterstage.lchoke#branch i(vvdd) i(vvddd) i(vvbias)
save v(vdd_source) v(vddd_source) v(vbias_source) v(chipgnd) v(drivergnd)
save v(xdut.xcore.xcell.x1.mid) v(xdut.xcore.xcell.x10.mid) v(xdut.xcore.xcell.x20.mid) v(xdut.xcore.vg) v(xdut.xcore.vcg)
save v(xdut.xdriver.xcell.x1.mid) v(xdut.xdriver.xcell.x4.mid) v(xdut.xdriver.xcell.x8.mid) v(xdut.xdriver.vg) v(xdut.xdriver.vcg)
tran 2n 21u 0 5n

* each stack's current is its choke's
let istack = l.xdut.xoutput.lchoke#branch
let istack_driver = l.xdut.xinterstage.lchoke#branch
let isupply = -i(vvdd) - i(vvddd) - i(vvbias)
let psupply = -v(vdd_source)*i(vvdd) - v(vddd_source)*i(vvddd) - v(vbias_source)*i(vvbias)
let ivbias = -i(vvbias)
let ibias_vdd = -i(vvdd) - i(vvddd) - istack - istack_driver
let vg = v(xdut.xcore.vg)
let vcg = v(xdut.xcore.vcg)
let vg_driver = v(xdut.xdriver.vg) - v(drivergnd)
let vcg_driver = v(xdut.xdriver.vcg) - v(drivergnd)
let mid_a = v(xdut.xcore.xcell.x1.mid) - v(chipgnd)
let mid_b = v(xdut.xcore.xcell.x10.mid) - v(chipgnd)
let mid_c = v(xdut.xcore.xcell.x20.mid) - v(chipgnd)
let mid_d = v(xdut.xdriver.xcell.x1.mid) - v(drivergnd)
let mid_e = v(xdut.xdriver.xcell.x4.mid) - v(drivergnd)
let mid_f = v(xdut.xdriver.xcell.x8.mid) - v(drivergnd)
linearize istack istack_driver isupply psupply ivbias ibias_vdd vg vcg vg_driver vcg_driver mid_a mid_b mid_c mid_d mid_e mid_f

* sample index of a time on the 2 ns grid
let at_1u = 500
let at_4p5u = 2250
let at_5u = 2500
let at_8p5u = 4250
let at_9u = 4500
let at_11p5u = 5750
let at_12u = 6000
let at_18u = 9000
let at_20p5u = 10250
let at_21u = 10500

* quiescent point
let pq_mw = mean(psupply[at_4p5u, at_5u])*1e3
let istack_ma = mean(istack[at_4p5u, at_5u])*1e3
let istack_driver_ma = mean(istack_driver[at_4p5u, at_5u])*1e3
let ivbias_ma = mean(ivbias[at_4p5u, at_5u])*1e3
let ibias_vdd_ua = mean(ibias_vdd[at_4p5u, at_5u])*1e6
let vg_v = mean(vg[at_4p5u, at_5u])
let vcg_v = mean(vcg[at_4p5u, at_5u])
let vmid_v = mean(mid_a[at_4p5u, at_5u])
let vg_driver_v = mean(vg_driver[at_4p5u, at_5u])
let vcg_driver_v = mean(vcg_driver[at_4p5u, at_5u])
let vmid_driver_v = mean(mid_d[at_4p5u, at_5u])
echo "pq_mw = $&pq_mw"
echo "istack_ma = $&istack_ma"
echo "istack_driver_ma = $&istack_driver_ma"
echo "ivbias_ma = $&ivbias_ma"
echo "ibias_vdd_ua = $&ibias_vdd_ua"
echo "vg_v = $&vg_v"
echo "vcg_v = $&vcg_v"
echo "vmid_v = $&vmid_v"
echo "vg_driver_v = $&vg_driver_v"
echo "vcg_driver_v = $&vcg_driver_v"
echo "vmid_driver_v = $&vmid_driver_v"

* settling within 5 % after each start, each stack on its own
let final_ramp = mean(istack[at_4p5u, at_5u])
let final_wake = mean(istack[at_11p5u, at_12u])
let final_vdd_first = mean(istack[at_20p5u, at_21u])
let outside_ramp = (abs(istack - final_ramp) gt 0.05*final_ramp)*time
let outside_wake = (abs(istack - final_wake) gt 0.05*final_wake)*time
let outside_vdd_first = (abs(istack - final_vdd_first) gt 0.05*final_vdd_first)*time
let settle_ramp = vecmax(outside_ramp[at_1u, at_5u]) - 1u
let settle_wake = vecmax(outside_wake[at_9u, at_12u]) - 9u
let settle_vdd_first = vecmax(outside_vdd_first[at_18u, at_21u]) - 18u

let final_ramp_driver = mean(istack_driver[at_4p5u, at_5u])
let final_wake_driver = mean(istack_driver[at_11p5u, at_12u])
let final_vdd_first_driver = mean(istack_driver[at_20p5u, at_21u])
let outside_ramp = (abs(istack_driver - final_ramp_driver) gt 0.05*final_ramp_driver)*time
let outside_wake = (abs(istack_driver - final_wake_driver) gt 0.05*final_wake_driver)*time
let outside_vdd_first = (abs(istack_driver - final_vdd_first_driver) gt 0.05*final_vdd_first_driver)*time
let settle_ramp_driver = vecmax(outside_ramp[at_1u, at_5u]) - 1u
let settle_wake_driver = vecmax(outside_wake[at_9u, at_12u]) - 9u
let settle_vdd_first_driver = vecmax(outside_vdd_first[at_18u, at_21u]) - 18u

* the later stack sets each start
let settle_ramp = (settle_ramp + settle_ramp_driver + abs(settle_ramp - settle_ramp_driver))/2
let settle_wake = (settle_wake + settle_wake_driver + abs(settle_wake - settle_wake_driver))/2
let settle_vdd_first = (settle_vdd_first + settle_vdd_first_driver + abs(settle_vdd_first - settle_vdd_first_driver))/2
if settle_ramp < 0
  let settle_ramp = 0
end
if settle_wake < 0
  let settle_wake = 0
end
if settle_vdd_first < 0
  let settle_vdd_first = 0
end
let ramp_us = settle_ramp*1e6
let wake_us = settle_wake*1e6
let vdd_first_us = settle_vdd_first*1e6

* a reference stuck at zero must fail the row rather than settle at once
* the limits are a third of each stack's planned current, 21 mA for the main stage in MODE low and 15 mA
* for the driver
let enough = 7m
let enough_driver = 5m
let started_ramp = (final_ramp gt enough)*(final_ramp_driver gt enough_driver)
let started_wake = (final_wake gt enough)*(final_wake_driver gt enough_driver)
let started_vdd_first = (final_vdd_first gt enough)*(final_vdd_first_driver gt enough_driver)
if started_ramp > 0
  echo "ramp_start_us = $&ramp_us"
end
if started_wake > 0
  echo "wake_us = $&wake_us"
end
if started_vdd_first > 0
  echo "vdd_first_start_us = $&vdd_first_us"
end
let started = started_ramp*started_wake*started_vdd_first
if started > 0
  let start_us = (ramp_us + wake_us + abs(ramp_us - wake_us))/2
  let start_us = (start_us + vdd_first_us + abs(start_us - vdd_first_us))/2
  echo "start_us = $&start_us"
else
  echo "no start: a stack current under a third of its plan at the end of an interval"
end

* power-down
let ipd_ua = mean(isupply[at_8p5u, at_9u])*1e6
echo "ipd_ua = $&ipd_ua"
let mid_ab = (mid_a + mid_b + abs(mid_a - mid_b))/2
let mid_abc = (mid_ab + mid_c + abs(mid_ab - mid_c))/2
let mid_de = (mid_d + mid_e + abs(mid_d - mid_e))/2
let mid_def = (mid_de + mid_f + abs(mid_de - mid_f))/2
let mid_peak = (mid_abc + mid_def + abs(mid_abc - mid_def))/2
let sleep_first = vecmax(mid_peak[at_5u, at_9u])
let sleep_second = vecmax(mid_peak[at_12u, at_18u])
let sleep_peak = (sleep_first + sleep_second + abs(sleep_first - sleep_second))/2

* from each enable rise until both stack currents have settled
let settled_ramp = at_1u + floor(settle_ramp/2n)
let settled_wake = at_9u + floor(settle_wake/2n)
let settled_vdd_first = at_18u + floor(settle_vdd_first/2n)
let waking_ramp = vecmax(mid_peak[0, settled_ramp])
let waking_wake = vecmax(mid_peak[at_9u, settled_wake])
let waking_vdd_first = vecmax(mid_peak[at_18u, settled_vdd_first])
let waking_peak = (waking_ramp + waking_wake + abs(waking_ramp - waking_wake))/2
let waking_peak = (waking_peak + waking_vdd_first + abs(waking_peak - waking_vdd_first))/2
echo "lv_vds_asleep_v = $&sleep_peak"
echo "lv_vds_waking_v = $&waking_peak"
let lv_vds_sleep_peak_v = (sleep_peak + waking_peak + abs(sleep_peak - waking_peak))/2
echo "lv_vds_sleep_peak_v = $&lv_vds_sleep_peak_v"
.endc
.end
