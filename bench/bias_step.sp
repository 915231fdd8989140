Comla bias loops after a 10 percent reference step
.include ../netlist/comla.spice
.include reference.spice
.param edge=50p step1=2n step2=12n

* supplies through their bond wires and pads
.include supply_path.spice
vcc vcc_supply 0 {vdd}
vddl vddl_supply 0 {vddl}
vrail reference_rail 0 {reference_rail}

* back-off code from a logic driver of about 1 kohm over its wire, at full bias (dc 0) unless a run sets the bits
.param bit1=0 bit0=0
vbo1 bo1_driver 0 dc {bit1*vddl}
rbo1 bo1_driver bo1 1k
cbo1 bo1 0 20f
vbo0 bo0_driver 0 dc {bit0*vddl}
rbo0 bo0_driver bo0 1k
cbo0 bo0 0 20f

* each reference steps up by 10 percent in turn
iprogram1 0 program1 pwl(0 {iref_drv} {step1} {iref_drv} {step1+edge} {1.1*iref_drv})
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0
iprogram2 0 program2 pwl(0 {iref_out} {step2} {iref_out} {step2+edge} {1.1*iref_out})
xreference2 iref2_source program2 reference_rail comla_reference
vmeter2 iref2_source iref2 0

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla
rsource rfin 0 50
rload rfout 0 50

.control
save iref1 iref2 xdut.xfront.xdrv.bias xdut.xback.xarray.xout.bias l.xdut.xfront.xlc1.lcoil#branch l.xdut.xback.xarray.xlc2.lcoil#branch @q.xdut.xfront.xdrv.xqr1.qnpn13g2[ic] @q.xdut.xback.xarray.xout.xqr1.qnpn13g2[ic] @q.xdut.xback.xarray.xout.xqr2.qnpn13g2[ic]
tran 1p 22n 0 1p

* each reference collector, each bias line and each stage current
let ref_drv1 = @q.xdut.xfront.xdrv.xqr1.qnpn13g2[ic]
let bias_drv = v(xdut.xfront.xdrv.bias)
let stage_drv = l.xdut.xfront.xlc1.lcoil#branch
let ref_out1 = @q.xdut.xback.xarray.xout.xqr1.qnpn13g2[ic]
let ref_out2 = @q.xdut.xback.xarray.xout.xqr2.qnpn13g2[ic]
let bias_out = v(xdut.xback.xarray.xout.bias)
let stage_out = l.xdut.xback.xarray.xlc2.lcoil#branch

* driver loop: before, peak and settled value around the first step
meas tran ref_drv1_before avg ref_drv1 from=1.5n to=2n
meas tran ref_drv1_peak max ref_drv1 from=2n to=12n
meas tran ref_drv1_after avg ref_drv1 from=11n to=12n
meas tran bias_drv_before avg bias_drv from=1.5n to=2n
meas tran bias_drv_peak max bias_drv from=2n to=12n
meas tran bias_drv_after avg bias_drv from=11n to=12n
meas tran stage_drv_before avg stage_drv from=1.5n to=2n
meas tran stage_drv_peak max stage_drv from=2n to=12n
meas tran stage_drv_after avg stage_drv from=11n to=12n

* output loop around the second step
meas tran ref_out1_before avg ref_out1 from=11.5n to=12n
meas tran ref_out1_peak max ref_out1 from=12n to=22n
meas tran ref_out1_after avg ref_out1 from=21n to=22n
meas tran ref_out2_before avg ref_out2 from=11.5n to=12n
meas tran ref_out2_peak max ref_out2 from=12n to=22n
meas tran ref_out2_after avg ref_out2 from=21n to=22n
meas tran bias_out_before avg bias_out from=11.5n to=12n
meas tran bias_out_peak max bias_out from=12n to=22n
meas tran bias_out_after avg bias_out from=21n to=22n
meas tran stage_out_before avg stage_out from=11.5n to=12n
meas tran stage_out_peak max stage_out from=12n to=22n
meas tran stage_out_after avg stage_out from=21n to=22n

let ref_drv1_pct = 100*(ref_drv1_peak - ref_drv1_after)/(ref_drv1_after - ref_drv1_before)
let bias_drv_pct = 100*(bias_drv_peak - bias_drv_after)/(bias_drv_after - bias_drv_before)
let stage_drv_pct = 100*(stage_drv_peak - stage_drv_after)/(stage_drv_after - stage_drv_before)
let ref_out1_pct = 100*(ref_out1_peak - ref_out1_after)/(ref_out1_after - ref_out1_before)
let ref_out2_pct = 100*(ref_out2_peak - ref_out2_after)/(ref_out2_after - ref_out2_before)
let bias_out_pct = 100*(bias_out_peak - bias_out_after)/(bias_out_after - bias_out_before)
let stage_out_pct = 100*(stage_out_peak - stage_out_after)/(stage_out_after - stage_out_before)
print ref_drv1_pct bias_drv_pct stage_drv_pct ref_out1_pct ref_out2_pct bias_out_pct stage_out_pct

* take the worst of the seven
let worst = ref_drv1_pct
let worst = (worst + bias_drv_pct + abs(worst - bias_drv_pct))/2
let worst = (worst + stage_drv_pct + abs(worst - stage_drv_pct))/2
let worst = (worst + ref_out1_pct + abs(worst - ref_out1_pct))/2
let worst = (worst + ref_out2_pct + abs(worst - ref_out2_pct))/2
let worst = (worst + bias_out_pct + abs(worst - bias_out_pct))/2
let overshoot_pct = (worst + stage_out_pct + abs(worst - stage_out_pct))/2
print overshoot_pct
.endc
.end
