Comla DC power without drive
.include ../netlist/comla.spice
.include supplies.spice

xdut rfin rfout iref1 iref2 vcc vddl 0 comla

* terminated ports, no drive
rsource rfin 0 50
rload rfout 0 50

.control
save v(vcc) v(vddl) v(iref1) v(iref2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.xback.c2 xdut.xback.xarray.e2 xdut.d1 xdut.xfront.e1 l.xdut.xfront.xlc1.lcoil#branch l.xdut.xback.xarray.xlc2.lcoil#branch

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

meas tran pdc_w avg pdc_total from=3n to=4n
meas tran pvcc_w avg pdc_vcc from=3n to=4n
meas tran pvddl_w avg pdc_vddl from=3n to=4n
meas tran piref1_w avg pdc_iref1 from=3n to=4n
meas tran piref2_w avg pdc_iref2 from=3n to=4n
meas tran idrv_a avg idrv from=3n to=4n
meas tran iout_a avg iout from=3n to=4n
meas tran vce_out_idle_v avg vce_out from=3n to=4n
meas tran vce_drv_idle_v avg vce_drv from=3n to=4n

let pdc_mw = pdc_w*1e3
let pdc_vcc_mw = pvcc_w*1e3
let pdc_vddl_mw = pvddl_w*1e3
let pdc_iref1_mw = piref1_w*1e3
let pdc_iref2_mw = piref2_w*1e3
let idrv_ma = idrv_a*1e3
let iout_ma = iout_a*1e3
print pdc_mw pdc_vcc_mw pdc_vddl_mw pdc_iref1_mw pdc_iref2_mw idrv_ma iout_ma
.endc
.end
