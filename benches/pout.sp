saupa output power, efficiency and device stress at 5.8 GHz

.include cells/pa_unit.spice
.include cells/power_cell.spice
.include cells/bias_gen.spice
.include cells/pa_core.spice
.include cells/pa_core_wires.spice
.include cells/in_match.spice
.include cells/out_match.spice
.include cells/saupa.spice
.include benches/package.spice

.param f0=5.8g mode_high=1

* supplies, enable and load
Vsupply supply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 {vbias}
Renable enable en 1k
Vmode mode_source 0 {mode_high*vbias}
Rmode mode_source mode 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd biasrail vbias chipgnd package

* drive: available power in dBm, 4 dB steps, then 0.5 dB steps from 4.5 dBm, under the least input
* P1dB of the corners and crossings, up to 20 dBm, 3 dB past the input P1dB of the deep class-AB runs
* (mode_high=0), which lies higher; a class-AB run stops 3.5 dB past its own, near 12 dBm
* each step is held 17 ns, 2.6 times the 6.5 ns of the gate feed, and its mean gate voltage over the
* last 5 ns is within 1 mV of that of a 22 ns step
Vlevel level 0 pwl(
+ 0n -4 17n -4 17.2n 0 34n 0 34.2n 4 51n 4 51.2n 4.5 68n 4.5 68.2n 5 85n 5 85.2n 5.5 102n 5.5 102.2n 6
+ 119n 6 119.2n 6.5 136n 6.5 136.2n 7 153n 7 153.2n 7.5 170n 7.5 170.2n 8 187n 8 187.2n 8.5 204n 8.5
+ 204.2n 9 221n 9 221.2n 9.5 238n 9.5 238.2n 10 255n 10 255.2n 10.5 272n 10.5 272.2n 11 289n 11
+ 289.2n 11.5 306n 11.5 306.2n 12 323n 12 323.2n 12.5 340n 12.5 340.2n 13 357n 13 357.2n 13.5 374n 13.5
+ 374.2n 14 391n 14 391.2n 14.5 408n 14.5 408.2n 15 425n 15 425.2n 15.5 442n 15.5 442.2n 16 459n 16
+ 459.2n 16.5 476n 16.5 476.2n 17 493n 17 493.2n 17.5 510n 17.5 510.2n 18 527n 18
+ 527.2n 18.5 544n 18.5 544.2n 19 561n 19 561.2n 19.5 578n 19.5 578.2n 20 595n 20)
Bdrive drive 0 v=sqrt(0.4*pwr(10, v(level)/10))*sin(2*pi*f0*time)
Rsource drive source 50

xdut rfin rfout vdd vbias en mode chipgnd saupa

* klu: sparse 1.3 reorders on the small pivots of the mode pass gates, barely on when cold, and its
* factors then fill in 2.5 times as much and take nine times as long
.options klu method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
* the post script lists the vectors that it reads, the terminals of every device among them, because
* node names are known only at run time, and if it fails only the drive level is saved and the post
* script stops on the missing vectors
* save lowercases its line, backquotes included, so the script's path goes through a case-kept variable
setcs post_script = "$ROOT/benches/pout_post.py"
save v(level) `python3 $post_script --saves`

* early end
* the run pauses at the end of each step and stops 3.5 dB of drive past the first step whose gain, from
* the rms load voltage over its last 5 ns, is 1 dB under that of the first step, because no figure is
* taken past the stress step; harmonics only raise the rms, so the input P1dB and the step 3 dB past it
* lie within the run
* delete all clears the breakpoint just met, which would stop the run again at once, and the saves
* already in force stay
let step = 17n
let steps = 35
let index = 1
let first_gain = 0
let last_drive = 100
stop when time > 17n
tran 2p 595n 0 4p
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
