saupa output power, efficiency and device stress at 5.8 GHz

.include cells/pa_unit.spice
.include cells/power_cell.spice
.include cells/bias_gen.spice
.include cells/pa_core.spice
.include cells/in_match.spice
.include cells/out_match.spice
.include cells/saupa.spice

.param f0=5.8g step=15n

* package: bonds, pads, ground of eight downbonds
Lground chipgnd 0 50p
Vsupply supply 0 {vdd}
Lsupply supply vdd 1n
Vbiasrail biasrail 0 {vbias}
Lbiasrail biasrail vbias 1n
Venable enable 0 {vbias}
Renable enable en 1k
Cpadin rfin chipgnd 60f
Cpadout rfout chipgnd 60f
Lbondout rfout load 0.5n
Rload load 0 50

* drive: available power in dBm, 2 dB steps then 0.5 dB across compression
Vlevel level 0 pwl(
+ 0 -4 15n -4 15.2n -2 30n -2 30.2n 0 45n 0 45.2n 2 60n 2 60.2n 4 75n 4
+ 75.2n 4.5 90n 4.5 90.2n 5 105n 5 105.2n 5.5 120n 5.5 120.2n 6 135n 6
+ 135.2n 6.5 150n 6.5 150.2n 7 165n 7 165.2n 7.5 180n 7.5 180.2n 8 195n 8
+ 195.2n 8.5 210n 8.5 210.2n 9 225n 9 225.2n 9.5 240n 9.5 240.2n 10 255n 10
+ 255.2n 10.5 270n 10.5 270.2n 11 285n 11 285.2n 11.5 300n 11.5 300.2n 12 315n 12
+ 315.2n 12.5 330n 12.5 330.2n 13 345n 13 345.2n 13.5 360n 13.5 360.2n 14 375n 14
+ 375.2n 14.5 390n 14.5 390.2n 15 405n 15 405.2n 15.5 420n 15.5 420.2n 16 435n 16)
Bdrive drive 0 v=sqrt(0.4*pwr(10, v(level)/10))*sin(2*pi*f0*time)
Rsource drive source 50
Lbondin source rfin 0.5n

xdut rfin rfout vdd vbias en chipgnd saupa

.options method=gear reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran 2p 435n 0 4p
write pout.raw
.endc
.end
