Comla electro-thermal loop gain of one emitter
* One emitter of each stage as built: its own rppd ballast from the bias line
* and, for the output unit, the series base resistor, with the collector at
* vdd. A small power is added into the thermal node of each emitter. The
* loop returns X = VCE dIc/dP of it, so the loop gain is X/(1 + X).
vbias_drv bias_drv 0 dc 0.85
vbias_out bias_out 0 dc 0.85

* driver emitter
vcol_drv col_drv 0 {vdd}
xrb_drv bias_drv base_drv 0 rppd w=0.5e-6 l=5.8e-6 b=0
xq_drv col_drv base_drv 0 0 npn13G2 Nx=1
iheat_drv 0 xq_drv.t dc 0

* output unit
vcol_out col_out 0 {vdd}
xrb_out bias_out mid_out 0 rppd w=0.5e-6 l=5.8e-6 b=0
xrs_out mid_out base_out 0 rppd w=20e-6 l=0.65e-6 b=0
xq_out col_out base_out 0 0 npn13G2 Nx=1
iheat_out 0 xq_out.t dc 0

.control
* find the bias lines that give 1.0 mA
dc vbias_drv 0.70 1.00 0.0005
let ic = -i(vcol_drv)
meas dc bias_drv_v find v(bias_drv) when ic=1m
let found = bias_drv_v
set bias_drv = "$&found"
dc vbias_out 0.70 1.00 0.0005
let ic = -i(vcol_out)
meas dc bias_out_v find v(bias_out) when ic=1m
let found = bias_out_v
set bias_out = "$&found"

* operating point, then the same with the added power
alter vbias_drv dc = $bias_drv
alter vbias_out dc = $bias_out
op
let rise_drv_k = v(xq_drv.t)
let rise_out_k = v(xq_out.t)
print rise_drv_k rise_out_k
let found = -i(vcol_drv)
set drv0 = "$&found"
let found = -i(vcol_out)
set out0 = "$&found"
alter iheat_drv dc = 10u
alter iheat_out dc = 10u
op
let x_drv = v(col_drv)*(-i(vcol_drv) - $drv0)/10u
let x_out = v(col_out)*(-i(vcol_out) - $out0)/10u
let thermal_loop_drv = x_drv/(1 + x_drv)
let thermal_loop_out = x_out/(1 + x_out)
print thermal_loop_drv thermal_loop_out
.endc
.end
