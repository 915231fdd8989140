Comla interstage loads and the cascade split
.include ../netlist/comla.spice
.include supplies.spice

* Driver load: the driver is biased off (reference pin held low), so that
* the test current at d1 sees only the network that loads the driver and
* not the driver's own output conductance. The output stage runs.
xfront_a rfin_a d1_a iref_off_a vcc vddl 0 comla_front
xback_a d1_a rfout_a iref2 vcc vddl 0 bo1 bo0 comla_back
rhold_a iref_off_a 0 1
rsource_a rfin_a 0 50
rload_a rfout_a 0 50
itest_d1 0 d1_a dc 0 ac 0

* Output load: the output stage is biased off and the four group collectors
* are driven together, 0.25 A each, so the test sees the collector bus,
* the collector feed and the output match into 50 ohm. The driver runs.
xfront_b rfin_b d1_b iref1 vcc vddl 0 comla_front
xback_b d1_b rfout_b iref_off_b vcc vddl 0 bo1 bo0 comla_back
rhold_b iref_off_b 0 1
rsource_b rfin_b 0 50
rload_b rfout_b 0 50
itest_col1 0 xback_b.xarray.col1 dc 0 ac 0
itest_col2 0 xback_b.xarray.col2 dc 0 ac 0
itest_col3 0 xback_b.xarray.col3 dc 0 ac 0
itest_col4 0 xback_b.xarray.col4 dc 0 ac 0

.control
* Output 1 dB point of one emitter on a resistive load line at slow_hot
* (device bench): -6.56, -5.73, -5.02, -4.88 and -4.87 dBm on 100, 150,
* 250, 300 and 400 ohm, where the current runs out first on the lower lines
* and the swing V1 = 0.51 V on the upper ones. The table below is that curve
* in mW, linear between its points, flat up to 400 ohm and V1^2/(2R) above.
* A stage of n emitters on a load of parallel resistance Rp compresses at
* n times the figure of one emitter on n Rp.
op
let found = v(vcc) - 0.44
set swing = "$&found"

* gain from the driver collector to the load, and the driver's load
alter itest_d1 ac = 1
ac lin 1 60g 60g
let p_in = real(v(d1_a))/2
let p_out = mag(v(rfout_a))^2/(2*50)
let g2_db = 10*log10(p_out/p_in)
let zd1_re_ohm = real(v(d1_a))
let zd1_im_ohm = imag(v(d1_a))
let rp_d1 = mag(v(d1_a))^2/real(v(d1_a))
set g2 = "$&g2_db"
set zd1_re = "$&zd1_re_ohm"
set zd1_im = "$&zd1_im_ohm"
set rp_d1 = "$&rp_d1"

* output collector load, and the loss from the collectors to the load
alter itest_d1 ac = 0
alter itest_col1 ac = 0.25
alter itest_col2 ac = 0.25
alter itest_col3 ac = 0.25
alter itest_col4 ac = 0.25
ac lin 1 60g 60g
let p_col = 0.25*real(v(xback_b.xarray.col1) + v(xback_b.xarray.col2) + v(xback_b.xarray.col3) + v(xback_b.xarray.col4))/2
let p_load = mag(v(rfout_b))^2/(2*50)
let output_loss_db = 10*log10(p_col/p_load)
let zcol_re_ohm = real(v(xback_b.xarray.col1))
let zcol_im_ohm = imag(v(xback_b.xarray.col1))
let rp_col = mag(v(xback_b.xarray.col1))^2/real(v(xback_b.xarray.col1))

* compression power of each stage from the emitter curve
let v1 = $swing
let line = vector(2)
let line[0] = 6*$rp_d1
let line[1] = 16*rp_col
let knee1 = (line - 150 + abs(line - 150))/2
let knee2 = (line - 250 + abs(line - 250))/2
let knee3 = (line - 300 + abs(line - 300))/2
let knee4 = (line - 400 + abs(line - 400))/2
let curve = 0.2206 + 0.000938*(line - 100) - 0.000467*knee1 - 0.000263*knee2 - 0.000200*knee3 - 0.000008*knee4
let swing_limit = 1e3*v1^2/(2*line)
let emitter_mw = (curve + swing_limit - abs(curve - swing_limit))/2
let op1db1_mw = 6*emitter_mw[0]
let op1db2_mw = 16*emitter_mw[1]

* G2 runs from the driver collector to the output collector
let g2_col_db = $g2 + output_loss_db
let cascade_ratio = op1db1_mw*10^(g2_col_db/10)/op1db2_mw
let g2_db = $g2
let zd1_re_ohm = $zd1_re
let zd1_im_ohm = $zd1_im
print g2_db g2_col_db output_loss_db zd1_re_ohm zd1_im_ohm zcol_re_ohm zcol_im_ohm op1db1_mw op1db2_mw cascade_ratio
.endc
.end
