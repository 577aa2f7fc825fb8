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

.param f0=5.8g

* supplies, enable and load
Vsupply supply 0 {vdd}
Vbiasrail biasrail 0 {vbias}
Venable enable 0 {vbias}
Renable enable en 1k
Rload load 0 50
xpackage source rfin rfout load supply vdd biasrail vbias chipgnd package

* drive: available power in dBm, 2 dB steps then 0.5 dB across compression
* the last step is 16 dBm, 3 dB past the 11.4 dBm input P1dB at slow and -20 C with a margin
* each step is held 22 ns, over three times the 6.5 ns of the gate feed
Vlevel level 0 pwl(
+ 0 -4 22n -4 22.2n -2 44n -2 44.2n 0 66n 0 66.2n 2 88n 2 88.2n 4 110n 4 110.2n 4.5 132n 4.5
+ 132.2n 5 154n 5 154.2n 5.5 176n 5.5 176.2n 6 198n 6 198.2n 6.5 220n 6.5 220.2n 7 242n 7 242.2n 7.5
+ 264n 7.5 264.2n 8 286n 8 286.2n 8.5 308n 8.5 308.2n 9 330n 9 330.2n 9.5 352n 9.5 352.2n 10 374n 10
+ 374.2n 10.5 396n 10.5 396.2n 11 418n 11 418.2n 11.5 440n 11.5 440.2n 12 462n 12 462.2n 12.5
+ 484n 12.5 484.2n 13 506n 13 506.2n 13.5 528n 13.5 528.2n 14 550n 14 550.2n 14.5 572n 14.5
+ 572.2n 15 594n 15 594.2n 15.5 616n 15.5 616.2n 16 638n 16)
Bdrive drive 0 v=sqrt(0.4*pwr(10, v(level)/10))*sin(2*pi*f0*time)
Rsource drive source 50

xdut rfin rfout vdd vbias en chipgnd saupa

.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
* the post script lists the vectors that it reads, the terminals of every device among them, because
* node names are known only at run time, and if it fails only the drive level is saved and the post
* script stops on the missing vectors
save v(level) `python3 $ROOT/benches/pout_post.py --saves`
tran 2p 638n 0 4p
write pout.raw
.endc
.end
