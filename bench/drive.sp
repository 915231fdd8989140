Comla single-tone drive at the compression drive
.include ../netlist/comla.spice
.include supplies.spice

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla

* 50 ohm source and load
vsource source 0 dc 0 ac 1 sin(0 0 60g 0 0 0)
rsource source rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames

* take this corner's small-signal gain
ac lin 1 60g 60g
let s21_db = db(2*v(rfout))
print s21_db
set gain = "$&s21_db"

* set the available power for 4 dBm linear output, then 6 dBm
foreach target 4 6
  let pav_dbm = $target - $gain
  let emf = sqrt(8*50*1e-3*10^(pav_dbm/10))
  alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
  echo "pin_dbm $&pav_dbm" > drive{$target}.params
  echo "s21_db $gain" >> drive{$target}.params

  * run past the thermal settling of the emitters
  save v(rfout) v(vcc) v(vddl) v(iref1) v(iref2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.d1 xdut.xfront.e1 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 xdut.xback.xarray.emit4 xdut.xfront.xdrv.cref1 xdut.xback.xarray.xout.cref1 xdut.xback.xarray.xout.cref2
  tran 0.25p 15n 0 0.25p

  let p_vcc = -v(vcc)*i(vcc)
  let p_vddl = -v(vddl)*i(vddl)
  let p_iref1 = v(iref1)*i(vmeter1)
  let p_iref2 = v(iref2)*i(vmeter2)
  let vce_drv = v(xdut.d1) - v(xdut.xfront.e1)
  let vce_out1 = v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.emit1)
  let vce_out2 = v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.emit2)
  let vce_out3 = v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.emit3)
  let vce_out4 = v(xdut.xback.xarray.col4) - v(xdut.xback.xarray.emit4)
  let vce_drv_ref = v(xdut.xfront.xdrv.cref1) - v(xdut.xfront.e1)
  let vce_out_ref1 = v(xdut.xback.xarray.xout.cref1) - v(xdut.xback.xarray.emit2)
  let vce_out_ref2 = v(xdut.xback.xarray.xout.cref2) - v(xdut.xback.xarray.emit3)
  let vce_out_ref3 = v(xdut.xback.xarray.xout.cref1) - v(xdut.xback.xarray.emit1)
  let vce_out_ref4 = v(xdut.xback.xarray.xout.cref2) - v(xdut.xback.xarray.emit1)

  wrdata drive{$target}.txt v(rfout) p_vcc p_vddl p_iref1 p_iref2 vce_drv vce_out1 vce_out2 vce_out3 vce_out4 vce_drv_ref vce_out_ref1 vce_out_ref2 vce_out_ref3 vce_out_ref4
  destroy
end
.endc
.end
