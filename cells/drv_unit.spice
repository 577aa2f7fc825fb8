.subckt drv_unit G D CG S
* 60 ohm, 7.5 ohm over the array, for 15.8 dB of gain of saupa2 at slow where pa_unit's 212 ohm gave
* 11.3 dB; K stays over 1 with this much gain only with the driver's ground on eight downbonds
XR1 G gate S rppd w=6.76u l=1.3u b=0
* devices as in pa_unit, so the driver can be drawn as one more row of the same unit
XM1 mid gate S S sg13_lv_nmos w=60u l=0.13u ng=24
XM2 D CG mid S sg13_hv_nmos w=240u l=0.45u ng=48
.ends
