Comla drive sweep for the datasheet curves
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

* step the available power around the 4 dBm-linear drive
foreach offset -12 -8 -4 -2 0 2 4
  let pav_dbm = 4 - $gain + ($offset)
  let emf = sqrt(8*50*1e-3*10^(pav_dbm/10))
  alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
  echo "pin_dbm $&pav_dbm" > sweep{$offset}.params
  echo "s21_db $gain" >> sweep{$offset}.params

  * run past the thermal settling of the emitters
  save v(rfout) v(vcc) v(vddl) v(iref1) v(iref2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.d1 xdut.xfront.e1 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 xdut.xback.xarray.emit4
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
  wrdata sweep{$offset}.txt v(rfout) p_vcc p_vddl p_iref1 p_iref2 vce_drv vce_out1 vce_out2 vce_out3 vce_out4
  destroy
end
.endc
.end
