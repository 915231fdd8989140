Comla power-up and a small 60 GHz tone
.include ../netlist/comla.spice
.param iref_drv=1m iref_out=1m standing=0.05
.param ramp_start=0.5n ramp_stop=1.5n tone_start=16.5n

* supplies and references ramp up from a standing bias
* The references have 100 kohm of source resistance. It holds the iref pins
* at a defined voltage while the followers are starved at the standing bias,
* where the operating point otherwise fails.
vcc vcc 0 pwl(0 {standing*vdd} {ramp_start} {standing*vdd} {ramp_stop} {vdd})
vddl vddl 0 pwl(0 {standing*vddl} {ramp_start} {standing*vddl} {ramp_stop} {vddl})
iref1 0 iref1_source pwl(0 {standing*iref_drv} {ramp_start} {standing*iref_drv} {ramp_stop} {iref_drv})
rsource1 iref1_source 0 100k
vmeter1 iref1_source iref1 0
iref2 0 iref2_source pwl(0 {standing*iref_out} {ramp_start} {standing*iref_out} {ramp_stop} {iref_out})
rsource2 iref2_source 0 100k
vmeter2 iref2_source iref2 0

xdut rfin rfout iref1 iref2 vcc vddl 0 comla

* -20 dBm available from 50 ohm, after 15 ns of settling
vsource source 0 dc 0 sin(0 {2*sqrt(2*50*1e-5)} 60g {tone_start} 0 0)
rsource source rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc) v(vddl) v(iref1) v(iref2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.d1 xdut.xfront.e1 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 xdut.xback.xarray.emit4
tran 0.25p 18.5n 0 0.25p

let p_vcc = -v(vcc)*i(vcc)
let p_vddl = -v(vddl)*i(vddl)
let p_iref = v(iref1)*i(vmeter1) + v(iref2)*i(vmeter2)
let vce_drv = v(xdut.d1) - v(xdut.xfront.e1)
let vce_out1 = v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.emit1)
let vce_out2 = v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.emit2)
let vce_out3 = v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.emit3)
let vce_out4 = v(xdut.xback.xarray.col4) - v(xdut.xback.xarray.emit4)
wrdata func.txt v(rfout) p_vcc p_vddl p_iref vce_drv vce_out1 vce_out2 vce_out3 vce_out4
echo "pin_dbm -20" > func.params
.endc
.end
