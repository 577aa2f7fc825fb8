saupa2 output power, efficiency and device stress at 5.8 GHz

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

.param f0=5.8g

* supplies, enable and load
Vsupply supply 0 {vdd}
Vdriversupply driversupply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 {vbias}
Renable enable en 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd driversupply vddd biasrail vbias chipgnd drivergnd package2

* drive: available power in dBm, -20 and -12 dBm for the small-signal gain, then 0.5 dB steps from -8 dBm
* up to 12 dBm; the two-stage input P1dB lies between 0 and 6 dBm over the corners, and a run stops
* 3.5 dB past its own
* each step is held 17 ns as in the single stage, and the mean gate voltage of either stage moves under
* 1 mV from step to step
Vlevel level 0 pwl(
+ 0n -20 17n -20 17.2n -12 34n -12 34.2n -8 51n -8 51.2n -7.5 68n -7.5 68.2n -7 85n -7 85.2n -6.5 102n -6.5
+ 102.2n -6 119n -6 119.2n -5.5 136n -5.5 136.2n -5 153n -5 153.2n -4.5 170n -4.5 170.2n -4 187n -4
+ 187.2n -3.5 204n -3.5 204.2n -3 221n -3 221.2n -2.5 238n -2.5 238.2n -2 255n -2 255.2n -1.5 272n -1.5
+ 272.2n -1 289n -1 289.2n -0.5 306n -0.5 306.2n 0 323n 0 323.2n 0.5 340n 0.5 340.2n 1 357n 1
+ 357.2n 1.5 374n 1.5 374.2n 2 391n 2 391.2n 2.5 408n 2.5 408.2n 3 425n 3 425.2n 3.5 442n 3.5
+ 442.2n 4 459n 4 459.2n 4.5 476n 4.5 476.2n 5 493n 5 493.2n 5.5 510n 5.5 510.2n 6 527n 6
+ 527.2n 6.5 544n 6.5 544.2n 7 561n 7 561.2n 7.5 578n 7.5 578.2n 8 595n 8 595.2n 8.5 612n 8.5
+ 612.2n 9 629n 9 629.2n 9.5 646n 9.5 646.2n 10 663n 10 663.2n 10.5 680n 10.5 680.2n 11 697n 11
+ 697.2n 11.5 714n 11.5 714.2n 12 731n 12)
Bdrive drive 0 v=sqrt(0.4*pwr(10, v(level)/10))*sin(2*pi*f0*time)
Rsource drive source 50

xdut rfin rfout vdd vddd vbias en chipgnd drivergnd saupa2

.options klu method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
* the post script lists the vectors that it reads, the terminals of every device of both stages among them
* save lowercases its line, backquotes included, so the script's path goes through a case-kept variable
setcs post_script = "$ROOT/benches/pout2_post.py"
save v(level) `python3 $post_script --saves`

* early end
* the run stops 3.5 dB of drive past the first step whose gain is 1 dB under that of the first step, as the
* single stage's does; delete all clears the breakpoint just met, which would stop the run again at once
let step = 17n
let steps = 43
let index = 1
let first_gain = 0
let last_drive = 100
stop when time > 17n
tran 2p 731n 0 4p
while index <= steps
  let window_end = index * step
  let window_start = window_end - 5n
  meas tran step_drive avg v(level) from=$&window_start to=$&window_end
  meas tran step_rms rms v(load) from=$&window_start to=$&window_end
  let step_gain = 20 * log10(step_rms) - step_drive
  if index = 1
    let first_gain = step_gain
  end
  if step_gain <= first_gain - 1
    if last_drive > 99
      let last_drive = step_drive + 3.5
    end
  end
  if step_drive >= last_drive - 0.01
    break
  end
  if index = steps
    break
  end
  let index = index + 1
  let window_end = index * step
  delete all
  stop when time > $&window_end
  resume
end
unlet step steps index first_gain last_drive window_end window_start step_drive step_rms step_gain
write pout.raw
.endc
.end
