Comla DC power without drive
.include ../netlist/comla.spice
.include supplies.spice
.csparam units_drv={units_drv} units_out={units_out}

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla

* terminated ports, no drive
rsource rfin 0 50
rload rfout 0 50

.control
save v(vcc) v(vddl) v(iref1) v(iref2) v(program1) v(program2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.xback.c2 xdut.xback.xarray.e2 xdut.d1 xdut.xfront.e1 l.xdut.xfront.xlc1.lcoil#branch l.xdut.xback.xarray.xlc2.lcoil#branch xdut.xfront.xdrv.cref1 xdut.xback.xarray.xout.cref1 xdut.xback.xarray.xout.cref2 xdut.xback.xarray.emit2 xdut.xback.xarray.emit3

* take the currents from a transient, since the operating point can hide a stuck bias
tran 1p 4n 0 1p

let pdc_vcc = -v(vcc)*i(vcc)
let pdc_vddl = -v(vddl)*i(vddl)
let pdc_iref1 = v(iref1)*i(vmeter1)
let pdc_iref2 = v(iref2)*i(vmeter2)
let pdc_total = pdc_vcc + pdc_vddl + pdc_iref1 + pdc_iref2
let idrv = l.xdut.xfront.xlc1.lcoil#branch
let iout = l.xdut.xback.xarray.xlc2.lcoil#branch
let vce_out = v(xdut.xback.c2) - v(xdut.xback.xarray.e2)
let vce_drv = v(xdut.d1) - v(xdut.xfront.e1)
let vce_drv_ref = v(xdut.xfront.xdrv.cref1) - v(xdut.xfront.e1)
let vce_out_ref1 = v(xdut.xback.xarray.xout.cref1) - v(xdut.xback.xarray.emit2)
let vce_out_ref2 = v(xdut.xback.xarray.xout.cref2) - v(xdut.xback.xarray.emit3)
let programmed1 = v(program1)/1k
let programmed2 = v(program2)/1k

meas tran pdc_w avg pdc_total from=3n to=4n
meas tran pvcc_w avg pdc_vcc from=3n to=4n
meas tran pvddl_w avg pdc_vddl from=3n to=4n
meas tran piref1_w avg pdc_iref1 from=3n to=4n
meas tran piref2_w avg pdc_iref2 from=3n to=4n
meas tran idrv_a avg idrv from=3n to=4n
meas tran iout_a avg iout from=3n to=4n
meas tran vce_out_idle_v avg vce_out from=3n to=4n
meas tran vce_drv_idle_v avg vce_drv from=3n to=4n
meas tran vce_drv_ref_v avg vce_drv_ref from=3n to=4n
meas tran vce_out_ref1_v avg vce_out_ref1 from=3n to=4n
meas tran vce_out_ref2_v avg vce_out_ref2 from=3n to=4n
meas tran iref1_v avg v(iref1) from=3n to=4n
meas tran iref2_v avg v(iref2) from=3n to=4n
meas tran delivered1_a avg i(vmeter1) from=3n to=4n
meas tran delivered2_a avg i(vmeter2) from=3n to=4n
meas tran programmed1_a avg programmed1 from=3n to=4n
meas tran programmed2_a avg programmed2 from=3n to=4n

let pdc_mw = pdc_w*1e3
let pdc_vcc_mw = pvcc_w*1e3
let pdc_vddl_mw = pvddl_w*1e3
let pdc_iref1_mw = piref1_w*1e3
let pdc_iref2_mw = piref2_w*1e3
let idrv_ma = idrv_a*1e3
let iout_ma = iout_a*1e3
print pdc_mw pdc_vcc_mw pdc_vddl_mw pdc_iref1_mw pdc_iref2_mw idrv_ma iout_ma

* delivered reference and mirror ratio (6 driver emitters, 16 output units)
let iref1_delivered_pct = 100*delivered1_a/programmed1_a
let iref2_delivered_pct = 100*delivered2_a/programmed2_a
let idrv_ratio_error_pct = 100*(idrv_a/(6*delivered1_a/units_drv) - 1)
let iout_ratio_error_pct = 100*(iout_a/(16*delivered2_a/units_out) - 1)
print iref1_delivered_pct iref2_delivered_pct idrv_ratio_error_pct iout_ratio_error_pct

* highest iref pin: the gate of each follower and the drain of each clamp switch sit on it
let iref_max_v = (iref1_v + iref2_v + abs(iref1_v - iref2_v))/2
print iref1_v iref2_v iref_max_v
.endc
.end
