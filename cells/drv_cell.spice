.subckt drv_cell G D CG S
* 8 units, 15.5 mA and 29 mW at tt, the driver's share of the quiescent budget; 6 units leave saupa2
* 14.8 dB of gain at slow once matched, and 10 units add only 0.3 dB of P1dB and no gain
X1 G D CG S drv_unit
X2 G D CG S drv_unit
X3 G D CG S drv_unit
X4 G D CG S drv_unit
X5 G D CG S drv_unit
X6 G D CG S drv_unit
X7 G D CG S drv_unit
X8 G D CG S drv_unit
.ends
