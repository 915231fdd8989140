Comla driver bias loop after a 10 percent reference step
.include ../netlist/comla.spice
.include reference.spice
.param edge=50p step=2n

* The output stage's input at the driver collector is 8.2 - j8.2 ohm at
* 60 GHz (comla_back, tt) and open at DC, so a series R and C stand in for it.
.param rnext=8.2 cnext=325f

* supplies through their bond wires and pads
.include supply_path.spice
vcc vcc_supply 0 {vdd}
vddl vddl_supply 0 {vddl}
vrail reference_rail 0 {reference_rail}
iprogram1 0 program1 pwl(0 {iref_drv} {step} {iref_drv} {step+edge} {1.1*iref_drv})
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0

* driver with its coils, a 50 ohm source and the next stage's input
xfront rfin d1 iref1 vcc vddl 0 comla_front
rsource rfin 0 50
rnext d1 next {rnext}
cnext next 0 {cnext}

.control
save xfront.xdrv.bias l.xfront.xlc1.lcoil#branch @q.xfront.xdrv.xqr1.qnpn13g2[ic]
tran 1p 12n 0 1p

* reference collector, bias line and stage current
let ref_drv1 = @q.xfront.xdrv.xqr1.qnpn13g2[ic]
let bias_drv = v(xfront.xdrv.bias)
let stage_drv = l.xfront.xlc1.lcoil#branch

* before, peak and settled value around the step
meas tran ref_drv1_before avg ref_drv1 from=1.5n to=2n
meas tran ref_drv1_peak max ref_drv1 from=2n to=12n
meas tran ref_drv1_after avg ref_drv1 from=11n to=12n
meas tran bias_drv_before avg bias_drv from=1.5n to=2n
meas tran bias_drv_peak max bias_drv from=2n to=12n
meas tran bias_drv_after avg bias_drv from=11n to=12n
meas tran stage_drv_before avg stage_drv from=1.5n to=2n
meas tran stage_drv_peak max stage_drv from=2n to=12n
meas tran stage_drv_after avg stage_drv from=11n to=12n

let ref_drv1_pct = 100*(ref_drv1_peak - ref_drv1_after)/(ref_drv1_after - ref_drv1_before)
let bias_drv_pct = 100*(bias_drv_peak - bias_drv_after)/(bias_drv_after - bias_drv_before)
let stage_drv_pct = 100*(stage_drv_peak - stage_drv_after)/(stage_drv_after - stage_drv_before)
print ref_drv1_pct bias_drv_pct stage_drv_pct

* take the worst of the three
let worst = (ref_drv1_pct + bias_drv_pct + abs(ref_drv1_pct - bias_drv_pct))/2
let overshoot_pct = (worst + stage_drv_pct + abs(worst - stage_drv_pct))/2
print overshoot_pct
.endc
.end
