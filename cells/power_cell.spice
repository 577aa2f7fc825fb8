.subckt power_cell G D CG S
X1 G D CG S pa_unit
X2 G D CG S pa_unit
X3 G D CG S pa_unit
X4 G D CG S pa_unit
X5 G D CG S pa_unit
X6 G D CG S pa_unit
X7 G D CG S pa_unit
X8 G D CG S pa_unit
X9 G D CG S pa_unit
X10 G D CG S pa_unit
X11 G D CG S pa_unit
X12 G D CG S pa_unit
X13 G D CG S pa_unit
X14 G D CG S pa_unit
X15 G D CG S pa_unit
X16 G D CG S pa_unit
X17 G D CG S pa_unit
X18 G D CG S pa_unit
X19 G D CG S pa_unit
X20 G D CG S pa_unit
.ends
