Comla PAE 6 dB below the compression output power, at full bias and in back-off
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

* take the logic level and the full-bias gain
op
let level = v(vddl)
set level = "$&level"
destroy all
ac lin 1 60g 60g
let s21_db = db(2*v(rfout))
set gain = "$&s21_db"
destroy all

* drive at 4 dBm linear for the compression output power
let pav_dbm = 4 - $gain
let emf = sqrt(8*50*1e-3*10^(pav_dbm/10))
alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
echo "pin_dbm $&pav_dbm" > compression.params
echo "tstop 15e-9" >> compression.params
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
wrdata compression.txt v(rfout) p_vcc p_vddl p_iref1 p_iref2 vce_drv vce_out1 vce_out2 vce_out3 vce_out4 vce_drv_ref vce_out_ref1 vce_out_ref2 vce_out_ref3 vce_out_ref4

* aim 6 dB below the fundamental of the last 60 periods
let cosine = v(rfout)*cos(2*pi*60g*time)
let sine = v(rfout)*sin(2*pi*60g*time)
meas tran compression_cos integ cosine from=14n to=15n
meas tran compression_sin integ sine from=14n to=15n
let compression_dbm = db(2*sqrt(compression_cos^2 + compression_sin^2)/1n/sqrt(0.1))
let target_dbm = compression_dbm - 6
echo "backoff: compression output $&compression_dbm dBm, target $&target_dbm dBm"
set target = "$&target_dbm"
destroy all

* Give each setting a first drive from its own gain, correct it on two 3 ns
* runs, then measure a 15 ns run. The bits follow from the code (00, 01, 10).
foreach code 00 01 10
  let number = $code
  let bit1 = number*(number - 1)/90
  let bit0 = number*(10 - number)/9
  let high1 = $level*bit1
  let high0 = $level*bit0
  alter vbo1 dc = $&high1
  alter vbo0 dc = $&high0
  ac lin 1 60g 60g
  let s21_db = db(2*v(rfout))
  set gain = "$&s21_db"
  destroy all
  let first_pin = $target - $gain
  set pin = "$&first_pin"

  * correct the drive on short runs, with the slope of the second step
  foreach trial 1 2
    let emf = sqrt(8*50*1e-3*10^($pin/10))
    alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
    save v(rfout)
    tran 0.25p 3n 0 0.25p
    let cosine = v(rfout)*cos(2*pi*60g*time)
    let sine = v(rfout)*sin(2*pi*60g*time)
    meas tran trial_cos integ cosine from=2n to=3n
    meas tran trial_sin integ sine from=2n to=3n
    let pout_dbm = db(2*sqrt(trial_cos^2 + trial_sin^2)/1n/sqrt(0.1))
    echo "backoff: bo $code, trial $trial, pin $pin dBm, pout $&pout_dbm dBm"
    set pout{$trial} = "$&pout_dbm"
    set pin{$trial} = "$pin"
    let step = $target - pout_dbm
    let next = $pin + step
    set pin = "$&next"
    destroy all
  end
  let rise = $pout2 - $pout1
  let run = $pin2 - $pin1
  let slope = rise/run
  let slope = (slope + 0.3 + abs(slope - 0.3))/2
  let slope = (slope + 1.2 - abs(slope - 1.2))/2
  let pin_final = $pin2 + ($target - $pout2)/slope
  let emf = sqrt(8*50*1e-3*10^(pin_final/10))
  alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
  echo "pin_dbm $&pin_final" > backoff{$code}.params
  echo "tstop 15e-9" >> backoff{$code}.params
  echo "target_dbm $target" >> backoff{$code}.params

  * measure a 15 ns run, and keep the bias lines and the reference nodes for reading
  save v(rfout) v(vcc) v(vddl) v(iref1) v(iref2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.d1 xdut.xfront.e1 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 xdut.xback.xarray.emit4 xdut.xfront.xdrv.cref1 xdut.xback.xarray.xout.cref1 xdut.xback.xarray.xout.cref2 xdut.xback.xarray.xout.bias xdut.xfront.xdrv.bias xdut.xback.xarray.xout.sw3 xdut.xback.xarray.xout.sw4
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
  wrdata backoff{$code}.txt v(rfout) p_vcc p_vddl p_iref1 p_iref2 vce_drv vce_out1 vce_out2 vce_out3 vce_out4 vce_drv_ref vce_out_ref1 vce_out_ref2 vce_out_ref3 vce_out_ref4
  let icc = -i(vcc)
  let bias_out = v(xdut.xback.xarray.xout.bias)
  let bias_drv = v(xdut.xfront.xdrv.bias)
  let cref1 = v(xdut.xback.xarray.xout.cref1)
  let cref2 = v(xdut.xback.xarray.xout.cref2)
  let sw3 = v(xdut.xback.xarray.xout.sw3)
  let sw4 = v(xdut.xback.xarray.xout.sw4)
  let col1 = v(xdut.xback.xarray.col1)
  wrdata waves{$code}.txt icc v(iref2) bias_out bias_drv cref1 cref2 sw3 sw4 col1
  destroy all
end
.endc
.end
