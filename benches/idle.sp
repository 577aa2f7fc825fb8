saupa idle bench with rail ramps, enable edges, power-down and MODE edges

.include cells/pa_unit.spice
.include cells/power_cell.spice
.include cells/bias_gen.spice
.include cells/pa_core.spice
.include cells/pa_core_wires.spice
.include cells/in_match.spice
.include cells/out_match.spice
.include cells/saupa.spice
.include benches/package.spice

.options klu method=gear reltol=1e-4

* supplies, enable and mode
* MODE follows the bias rail, as a 1.2 V CMOS input does, and falls at 21 us and rises at 25 us
Vvdd vdd_source 0 PWL(0 0 1u {vdd} 12.5u {vdd} 13u 0 14u 0 15u {vdd} 29u {vdd})
Vvbias vbias_source 0 PWL(0 0 1u {vbias} 12.5u {vbias} 13u 0 16u 0 17u {vbias} 29u {vbias})
Ven en_source 0 PWL(0 0 1u {vbias} 5u {vbias} 5.001u 0 9u 0 9.001u {vbias} 12u {vbias} 12.001u 0 18u 0 18.001u {vbias} 29u {vbias})
Ren en_source en 1k
Vmode mode_source 0 PWL(0 0 1u {vbias} 12.5u {vbias} 13u 0 16u 0 17u {vbias} 21u {vbias} 21.001u 0 25u 0 25.001u {vbias} 29u {vbias})
Rmode mode_source mode 1k

* terminations
Rsource rfin_bond 0 50
Rload rfout_bond 0 50
xpackage rfin_bond rfin rfout rfout_bond vdd_source vdd vbias_source vbias chipgnd package

xdut rfin rfout vdd vbias en mode chipgnd saupa

.control
set num_threads=1
save l.xdut.xoutput.lchoke#branch i(vvdd) i(vvbias) v(vdd_source) v(vbias_source) v(chipgnd)
save v(xdut.xcore.xcell.x1.mid) v(xdut.xcore.xcell.x10.mid) v(xdut.xcore.xcell.x20.mid) v(xdut.xcore.vg) v(xdut.xcore.vcg)
tran 2n 29u 0 5n

* the stack current is the choke's
let istack = l.xdut.xoutput.lchoke#branch
let isupply = -i(vvdd) - i(vvbias)
let psupply = -v(vdd_source)*i(vvdd) - v(vbias_source)*i(vvbias)
let ivbias = -i(vvbias)
let ibias_vdd = -i(vvdd) - istack
let vg = v(xdut.xcore.vg)
let vcg = v(xdut.xcore.vcg)
let mid_a = v(xdut.xcore.xcell.x1.mid) - v(chipgnd)
let mid_b = v(xdut.xcore.xcell.x10.mid) - v(chipgnd)
let mid_c = v(xdut.xcore.xcell.x20.mid) - v(chipgnd)
linearize istack isupply psupply ivbias ibias_vdd vg vcg mid_a mid_b mid_c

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
let at_24p5u = 12250
let at_25u = 12500
let at_28p5u = 14250
let at_29u = 14500

* quiescent point
let pq_mw = mean(psupply[at_4p5u, at_5u])*1e3
let istack_ma = mean(istack[at_4p5u, at_5u])*1e3
let ivbias_ma = mean(ivbias[at_4p5u, at_5u])*1e3
let ibias_vdd_ua = mean(ibias_vdd[at_4p5u, at_5u])*1e6
let vg_v = mean(vg[at_4p5u, at_5u])
let vcg_v = mean(vcg[at_4p5u, at_5u])
let vmid_v = mean(mid_a[at_4p5u, at_5u])
echo "pq_mw = $&pq_mw"
echo "istack_ma = $&istack_ma"
echo "ivbias_ma = $&ivbias_ma"
echo "ibias_vdd_ua = $&ibias_vdd_ua"
echo "vg_v = $&vg_v"
echo "vcg_v = $&vcg_v"
echo "vmid_v = $&vmid_v"

* MODE low
let pq_low_mw = mean(psupply[at_24p5u, at_25u])*1e3
let istack_low_ma = mean(istack[at_24p5u, at_25u])*1e3
let vg_low_v = mean(vg[at_24p5u, at_25u])
echo "pq_low_mw = $&pq_low_mw"
echo "istack_low_ma = $&istack_low_ma"
echo "vg_low_v = $&vg_low_v"

* settling within 5 % after each start
let final_ramp = mean(istack[at_4p5u, at_5u])
let final_wake = mean(istack[at_11p5u, at_12u])
let final_vdd_first = mean(istack[at_20p5u, at_21u])
let outside_ramp = (abs(istack - final_ramp) gt 0.05*final_ramp)*time
let outside_wake = (abs(istack - final_wake) gt 0.05*final_wake)*time
let outside_vdd_first = (abs(istack - final_vdd_first) gt 0.05*final_vdd_first)*time
let settle_ramp = vecmax(outside_ramp[at_1u, at_5u]) - 1u
let settle_wake = vecmax(outside_wake[at_9u, at_12u]) - 9u
let settle_vdd_first = vecmax(outside_vdd_first[at_18u, at_21u]) - 18u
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
let enough = 11m
if final_ramp gt enough
  echo "ramp_start_us = $&ramp_us"
end
if final_wake gt enough
  echo "wake_us = $&wake_us"
end
if final_vdd_first gt enough
  echo "vdd_first_start_us = $&vdd_first_us"
end
let started = (final_ramp gt enough)*(final_wake gt enough)*(final_vdd_first gt enough)
if started > 0
  let start_us = (ramp_us + wake_us + abs(ramp_us - wake_us))/2
  let start_us = (start_us + vdd_first_us + abs(start_us - vdd_first_us))/2
  echo "start_us = $&start_us"
else
  echo "no start: stack current under 11 mA at the end of an interval"
end

* power-down
let ipd_ua = mean(isupply[at_8p5u, at_9u])*1e6
echo "ipd_ua = $&ipd_ua"
let mid_ab = (mid_a + mid_b + abs(mid_a - mid_b))/2
let mid_peak = (mid_ab + mid_c + abs(mid_ab - mid_c))/2
let sleep_first = vecmax(mid_peak[at_5u, at_9u])
let sleep_second = vecmax(mid_peak[at_12u, at_18u])
let sleep_peak = (sleep_first + sleep_second + abs(sleep_first - sleep_second))/2

* from each enable rise until the stack current has settled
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

* settling within 5 % after each MODE edge
let final_mode_low = mean(istack[at_24p5u, at_25u])
let final_mode_high = mean(istack[at_28p5u, at_29u])
let outside_mode_low = (abs(istack - final_mode_low) gt 0.05*final_mode_low)*time
let outside_mode_high = (abs(istack - final_mode_high) gt 0.05*final_mode_high)*time
let mode_fall_us = (vecmax(outside_mode_low[at_21u, at_25u]) - 21u)*1e6
let mode_rise_us = (vecmax(outside_mode_high[at_25u, at_29u]) - 25u)*1e6
echo "mode_fall_us = $&mode_fall_us"
echo "mode_rise_us = $&mode_rise_us"

* from each MODE edge until the next
let mode_peak = vecmax(mid_peak[at_21u, at_29u])
echo "lv_vds_mode_v = $&mode_peak"
let lv_vds_sleep_peak_v = (sleep_peak + waking_peak + abs(sleep_peak - waking_peak))/2
let lv_vds_sleep_peak_v = (lv_vds_sleep_peak_v + mode_peak + abs(lv_vds_sleep_peak_v - mode_peak))/2
echo "lv_vds_sleep_peak_v = $&lv_vds_sleep_peak_v"
.endc
.end
