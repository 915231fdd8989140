Comla power-up in both orders and a small 60 GHz tone
.include ../netlist/comla.spice
.include reference.spice
.include supply_path.spice
.param standing=0.05 first=0.5n second=8.5n ramp=1n tone_start=24.5n
.param vddl_at={first} references_at={second}
.param plateau={vddl} hold=10n

* Supplies and references ramp up from a standing bias of a few percent, since
* npn13G2 self-heating stalls at zero current. vcc comes up first, and vddl
* and the references at separate times, in the order the run sets. vddl can
* stop at a plateau on its way up. Each reaches its pin through its bond wire
* and pad.
vcc vcc_supply 0 pwl(0 {standing*vdd} {first} {standing*vdd} {first+ramp} {vdd})
vddl vddl_supply 0 pwl(0 {standing*vddl} {vddl_at} {standing*vddl} {vddl_at+ramp} {plateau} {vddl_at+ramp+hold} {plateau} {vddl_at+2*ramp+hold} {vddl})
vrail reference_rail 0 {reference_rail}

* back-off code from a logic driver of about 1 kohm over its wire, at full bias (dc 0) unless a run sets the bits
.param bit1=0 bit0=0
vbo1 bo1_driver 0 dc {bit1*vddl}
rbo1 bo1_driver bo1 1k
cbo1 bo1 0 20f
vbo0 bo0_driver 0 dc {bit0*vddl}
rbo0 bo0_driver bo0 1k
cbo0 bo0 0 20f
iprogram1 0 program1 pwl(0 {standing*iref_drv} {references_at} {standing*iref_drv} {references_at+ramp} {iref_drv})
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0
iprogram2 0 program2 pwl(0 {standing*iref_out} {references_at} {standing*iref_out} {references_at+ramp} {iref_out})
xreference2 iref2_source program2 reference_rail comla_reference
vmeter2 iref2_source iref2 0

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla

* -20 dBm available from 50 ohm, 15 ns after the last ramp
vsource source 0 dc 0 sin(0 {2*sqrt(2*50*1e-5)} 60g {tone_start} 0 0)
rsource source rfin 50
rload rfout 0 50

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc) v(vddl) v(iref1) v(iref2) v(program1) v(program2) i(vcc) i(vddl) i(vmeter1) i(vmeter2) xdut.d1 xdut.xfront.e1 xdut.xback.xarray.col1 xdut.xback.xarray.emit1 xdut.xback.xarray.col2 xdut.xback.xarray.emit2 xdut.xback.xarray.col3 xdut.xback.xarray.emit3 xdut.xback.xarray.col4 xdut.xback.xarray.emit4

* vddl first, then the references
tran 0.25p 26.5n 0 0.25p
let ivcc = -i(vcc)
let programmed1 = v(program1)/1k
let programmed2 = v(program2)/1k
meas tran peak_late max ivcc from=0 to=24.5n
meas tran settled_late avg ivcc from=22.5n to=24.5n
meas tran delivered1_late avg i(vmeter1) from=22.5n to=24.5n
meas tran delivered2_late avg i(vmeter2) from=22.5n to=24.5n
meas tran programmed1_late avg programmed1 from=22.5n to=24.5n
meas tran programmed2_late avg programmed2 from=22.5n to=24.5n
meas tran iref1_v avg v(iref1) from=22.5n to=24.5n
meas tran iref2_v avg v(iref2) from=22.5n to=24.5n
meas tran iref1_peak_late max v(iref1) from=0 to=24.5n
meas tran iref2_peak_late max v(iref2) from=0 to=24.5n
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
let vcc_peak_ratio_vddl_first = peak_late/settled_late
let iref1_delivered_pct = 100*delivered1_late/programmed1_late
let iref2_delivered_pct = 100*delivered2_late/programmed2_late

* the references first, then vddl
alterparam vddl_at=8.5n
alterparam references_at=0.5n
reset
tran 0.25p 26.5n 0 0.25p
let ivcc = -i(vcc)
let programmed1 = v(program1)/1k
let programmed2 = v(program2)/1k
meas tran peak_early max ivcc from=0 to=24.5n
meas tran settled_early avg ivcc from=22.5n to=24.5n
meas tran delivered1_early avg i(vmeter1) from=22.5n to=24.5n
meas tran delivered2_early avg i(vmeter2) from=22.5n to=24.5n
meas tran programmed1_early avg programmed1 from=22.5n to=24.5n
meas tran programmed2_early avg programmed2 from=22.5n to=24.5n
meas tran iref1_vddl_down_v avg v(iref1) from=6.5n to=8.5n
meas tran iref2_vddl_down_v avg v(iref2) from=6.5n to=8.5n
let p_vcc = -v(vcc)*i(vcc)
let p_vddl = -v(vddl)*i(vddl)
let p_iref = v(iref1)*i(vmeter1) + v(iref2)*i(vmeter2)
let vce_drv = v(xdut.d1) - v(xdut.xfront.e1)
let vce_out1 = v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.emit1)
let vce_out2 = v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.emit2)
let vce_out3 = v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.emit3)
let vce_out4 = v(xdut.xback.xarray.col4) - v(xdut.xback.xarray.emit4)
wrdata func_early.txt v(rfout) p_vcc p_vddl p_iref vce_drv vce_out1 vce_out2 vce_out3 vce_out4
echo "pin_dbm -20" > func_early.params
let vcc_peak_ratio_references_first = peak_early/settled_early
let iref1_delivered_early_pct = 100*delivered1_early/programmed1_early
let iref2_delivered_early_pct = 100*delivered2_early/programmed2_early
meas tran iref1_peak_early max v(iref1) from=0 to=24.5n
meas tran iref2_peak_early max v(iref2) from=0 to=24.5n

* vddl stops at 0.7 V for 10 ns with the references up, then completes its
* ramp. The clamp must hold the pins until vddl can carry the followers. No
* tone, so a coarser step will do. At slow_cold the vddl-good detector has
* only about 35 mV of overdrive at the lowest vddl, so the bias comes up about
* 15 ns after vddl does. The run goes on for 40 ns after the ramp, and the
* lower of two windows counts as settled, so a bias still rising reads high.
alterparam vddl_at=0.5n
alterparam references_at=0.5n
alterparam plateau=0.7
alterparam tone_start=1
reset
tran 1p 52.5n 0 1p
let ivcc = -i(vcc)
meas tran peak_pause max ivcc from=0 to=52.5n
meas tran settled_pause_early avg ivcc from=48.5n to=50.5n
meas tran settled_pause_late avg ivcc from=50.5n to=52.5n
meas tran iref1_plateau_v avg v(iref1) from=10.5n to=11.5n
meas tran iref2_plateau_v avg v(iref2) from=10.5n to=11.5n
meas tran iref1_peak_pause max v(iref1) from=0 to=52.5n
meas tran iref2_peak_pause max v(iref2) from=0 to=52.5n
let settled_pause = (settled_pause_early + settled_pause_late - abs(settled_pause_early - settled_pause_late))/2
let vcc_peak_ratio_pause = peak_pause/settled_pause

* take the worst of the three power-ups
let vcc_peak_ratio_vddl_first = tran1.vcc_peak_ratio_vddl_first
let vcc_peak_ratio_references_first = tran2.vcc_peak_ratio_references_first
let a = vcc_peak_ratio_vddl_first
let b = vcc_peak_ratio_references_first
let a = (a + b + abs(a - b))/2
let b = vcc_peak_ratio_pause
let vcc_peak_ratio = (a + b + abs(a - b))/2
print vcc_peak_ratio_vddl_first vcc_peak_ratio_references_first vcc_peak_ratio_pause vcc_peak_ratio

* take the least delivered reference of both orders
let iref1_delivered_pct = tran1.iref1_delivered_pct
let iref2_delivered_pct = tran1.iref2_delivered_pct
let iref1_delivered_early_pct = tran2.iref1_delivered_early_pct
let iref2_delivered_early_pct = tran2.iref2_delivered_early_pct
let a = (iref1_delivered_pct + iref2_delivered_pct - abs(iref1_delivered_pct - iref2_delivered_pct))/2
let b = (iref1_delivered_early_pct + iref2_delivered_early_pct - abs(iref1_delivered_early_pct - iref2_delivered_early_pct))/2
let iref_delivered_pct = (a + b - abs(a - b))/2
print iref1_delivered_pct iref2_delivered_pct iref1_delivered_early_pct iref2_delivered_early_pct iref_delivered_pct

* pins settled, while vddl is down and on the plateau
let iref1_v = tran1.iref1_v
let iref2_v = tran1.iref2_v
let iref1_vddl_down_v = tran2.iref1_vddl_down_v
let iref2_vddl_down_v = tran2.iref2_vddl_down_v
print iref1_v iref2_v iref1_vddl_down_v iref2_vddl_down_v iref1_plateau_v iref2_plateau_v

* take the highest pin of the three power-ups
let a = (tran1.iref1_peak_late + tran1.iref2_peak_late + abs(tran1.iref1_peak_late - tran1.iref2_peak_late))/2
let b = (tran2.iref1_peak_early + tran2.iref2_peak_early + abs(tran2.iref1_peak_early - tran2.iref2_peak_early))/2
let a = (a + b + abs(a - b))/2
let b = (iref1_peak_pause + iref2_peak_pause + abs(iref1_peak_pause - iref2_peak_pause))/2
let iref_peak_v = (a + b + abs(a - b))/2
print iref_peak_v
.endc
.end
