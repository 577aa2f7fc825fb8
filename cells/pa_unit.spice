.subckt pa_unit G D CG S
* 212 ohm, 10.6 ohm over the array: the ground bus that the input and output loops share pulls K under 1
* near 4.8 and 9 GHz, so gain is taken back
XR1 G gate S rppd w=2u l=1.3u b=0
* 2.5 um fingers as in the bias replica, 1.2 mm over the array: the peak current then needs less gate
* swing, which holds Vgs and Vgd under 1.6 V at P1dB + 3 dB at slow
XM1 mid gate S S sg13_lv_nmos w=60u l=0.13u ng=24
* 4.8 mm over the array to pass 250 mA at 0.6 V with the cascode gate at slow
XM2 D CG mid S sg13_hv_nmos w=240u l=0.45u ng=48
.ends
