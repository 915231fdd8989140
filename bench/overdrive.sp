Comla overdrive from the compression drive to 6 dB above it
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

* Step the available power in 1 dB steps from the 4 dBm-linear drive
foreach step 0 1 2 3 4 5 6
  let pav_dbm = 4 - $gain + $step
  let emf = sqrt(8*50*1e-3*10^(pav_dbm/10))
  alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
  echo "pin_dbm $&pav_dbm" > overdrive{$step}.params
  echo "s21_db $gain" >> overdrive{$step}.params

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
  let vce_out_fixed = (vce_out_ref1 + vce_out_ref2 + abs(vce_out_ref1 - vce_out_ref2))/2
  let vce_out_switched = (vce_out_ref3 + vce_out_ref4 + abs(vce_out_ref3 - vce_out_ref4))/2
  let vce_out_ref = (vce_out_fixed + vce_out_switched + abs(vce_out_fixed - vce_out_switched))/2
  wrdata overdrive{$step}.txt v(rfout) p_vcc p_vddl p_iref1 p_iref2 vce_drv vce_out1 vce_out2 vce_out3 vce_out4 vce_drv_ref vce_out_ref

  * peak VCE of each stage over the last 2 ns, the windows of drive.py
  let vce_pair12 = (vce_out1 + vce_out2 + abs(vce_out1 - vce_out2))/2
  let vce_pair34 = (vce_out3 + vce_out4 + abs(vce_out3 - vce_out4))/2
  let vce_out = (vce_pair12 + vce_pair34 + abs(vce_pair12 - vce_pair34))/2
  meas tran vce_drv_{$step}_v max vce_drv from=13n to=15n
  meas tran vce_out_{$step}_v max vce_out from=13n to=15n
  meas tran vce_drv_ref_{$step}_v max vce_drv_ref from=13n to=15n
  meas tran vce_out_ref_{$step}_v max vce_out_ref from=13n to=15n
  destroy
end
.endc
.end
