Comla bias loops after a 10 percent reference step
.include ../netlist/comla.spice
.param iref_drv=1m iref_out=1m edge=50p
.param step1=2n step2=12n

* each reference steps up by 10 percent in turn
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref1 0 iref1_source pwl(0 {iref_drv} {step1} {iref_drv} {step1+edge} {1.1*iref_drv})
rsource1 iref1_source 0 100k
vmeter1 iref1_source iref1 0
iref2 0 iref2_source pwl(0 {iref_out} {step2} {iref_out} {step2+edge} {1.1*iref_out})
rsource2 iref2_source 0 100k
vmeter2 iref2_source iref2 0

xdut rfin rfout iref1 iref2 vcc vddl 0 comla
rsource rfin 0 50
rload rfout 0 50

.control
save iref1 iref2 xdut.xfront.xdrv.cref xdut.xback.xarray.xout.cref xdut.xfront.xdrv.bias xdut.xback.xarray.xout.bias l.xdut.xfront.xlc1.lcoil#branch l.xdut.xback.xarray.xlc2.lcoil#branch
tran 1p 22n 0 1p

* the drop across the reference collector resistor is that collector current
let iref_drv = v(iref1) - v(xdut.xfront.xdrv.cref)
let iref_out = v(iref2) - v(xdut.xback.xarray.xout.cref)
let bias_drv = v(xdut.xfront.xdrv.bias)
let bias_out = v(xdut.xback.xarray.xout.bias)
let stage_drv = l.xdut.xfront.xlc1.lcoil#branch
let stage_out = l.xdut.xback.xarray.xlc2.lcoil#branch

* driver loop: before, peak and settled value around the first step
meas tran a1 avg iref_drv from=1.5n to=2n
meas tran b1 max iref_drv from=2n to=12n
meas tran c1 avg iref_drv from=11n to=12n
meas tran a2 avg bias_drv from=1.5n to=2n
meas tran b2 max bias_drv from=2n to=12n
meas tran c2 avg bias_drv from=11n to=12n
meas tran a3 avg stage_drv from=1.5n to=2n
meas tran b3 max stage_drv from=2n to=12n
meas tran c3 avg stage_drv from=11n to=12n

* output loop around the second step
meas tran a4 avg iref_out from=11.5n to=12n
meas tran b4 max iref_out from=12n to=22n
meas tran c4 avg iref_out from=21n to=22n
meas tran a5 avg bias_out from=11.5n to=12n
meas tran b5 max bias_out from=12n to=22n
meas tran c5 avg bias_out from=21n to=22n
meas tran a6 avg stage_out from=11.5n to=12n
meas tran b6 max stage_out from=12n to=22n
meas tran c6 avg stage_out from=21n to=22n

let ref_drv_pct = 100*(b1 - c1)/(c1 - a1)
let bias_drv_pct = 100*(b2 - c2)/(c2 - a2)
let stage_drv_pct = 100*(b3 - c3)/(c3 - a3)
let ref_out_pct = 100*(b4 - c4)/(c4 - a4)
let bias_out_pct = 100*(b5 - c5)/(c5 - a5)
let stage_out_pct = 100*(b6 - c6)/(c6 - a6)
print ref_drv_pct bias_drv_pct stage_drv_pct ref_out_pct bias_out_pct stage_out_pct

* take the worst of the six
let worst = ref_drv_pct
let worst = (worst + bias_drv_pct + abs(worst - bias_drv_pct))/2
let worst = (worst + stage_drv_pct + abs(worst - stage_drv_pct))/2
let worst = (worst + ref_out_pct + abs(worst - ref_out_pct))/2
let worst = (worst + bias_out_pct + abs(worst - bias_out_pct))/2
let overshoot_pct = (worst + stage_out_pct + abs(worst - stage_out_pct))/2
print overshoot_pct
.endc
.end
