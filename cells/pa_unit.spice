.subckt pa_unit G D CG S
* 113 ohm, 5.6 ohm over the array: the stiff cascode gate leaves K near 1.9 at fast, so gain is taken back
XR1 G gate S rppd w=2u l=0.6u b=0
* 2.5 um fingers as in the bias replica, 1.0 mm over the array for the knee current
XM1 mid gate S S sg13_lv_nmos w=50u l=0.13u ng=20
* 4.8 mm over the array to pass 250 mA at 0.6 V with the tracking cascode gate at slow
XM2 D CG mid S sg13_hv_nmos w=240u l=0.45u ng=48
.ends
