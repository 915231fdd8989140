Comla output stage load-pull
.include ../netlist/comla.spice
.include emitter_line.spice
.include reference.spice

* supplies and the output-stage reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmeter vcc feed 0
vrail reference_rail 0 {reference_rail}
iprogram 0 program {iref_out}
xreference iref program reference_rail comla_reference

* output stage with its bus, emitter coil and collector feed
xdut stage_in stage_col stage_out iref feed vddl 0 group1 group2 group3 group4 comla_array
rout stage_out 0 1meg

* 50 ohm source
vsource source 0 dc 0 ac 0 sin(0 0 60g 0 0 0)
rsource source stage_in 50

* Each group collector gets a probe, tuning elements and a quarter of the
* swept load, so that the bus carries no RF and the load is the one that the
* load line of the transistors sees.
iprobe1 0 group1 dc 0 ac 0
ltune1 group1 tune1 1u
ctune_block1 tune1 0 100p
ctune1 group1 0 1a
cload_block1 group1 stage_load1 100p
rtuner1 stage_load1 0 1g
iprobe2 0 group2 dc 0 ac 0
ltune2 group2 tune2 1u
ctune_block2 tune2 0 100p
ctune2 group2 0 1a
cload_block2 group2 stage_load2 100p
rtuner2 stage_load2 0 1g
iprobe3 0 group3 dc 0 ac 0
ltune3 group3 tune3 1u
ctune_block3 tune3 0 100p
ctune3 group3 0 1a
cload_block3 group3 stage_load3 100p
rtuner3 stage_load3 0 1g
iprobe4 0 group4 dc 0 ac 0
ltune4 group4 tune4 1u
ctune_block4 tune4 0 100p
ctune4 group4 0 1a
cload_block4 group4 stage_load4 100p
rtuner4 stage_load4 0 1g

.control
set wr_singlescale
set wr_vecnames
save all

* record the idle point
op
let idle_a = i(vmeter)
let vce_a = (v(group1) - v(xdut.emit1) + v(group2) - v(xdut.emit2) + v(group3) - v(xdut.emit3) + v(group4) - v(xdut.emit4))/4
set idle = "$&idle_a"
echo "idle_a $&idle_a" > loadpull.params
echo "vce_idle_v $&vce_a" >> loadpull.params

* tune out each group's collector susceptance with the loads absent
foreach group 1 2 3 4
  alter iprobe{$group} ac = 1
end
ac lin 1 60g 60g
let omega = 2*pi*60e9
foreach group 1 2 3 4
  let susceptance = imag(1/v(group{$group}))
  if susceptance > 0
    let tuning = 1/(omega*susceptance)
    alter ltune{$group} = $&tuning
    echo "tuning_inductor{$group}_h $&tuning" >> loadpull.params
  else
    let tuning = -susceptance/omega
    alter ctune{$group} = $&tuning
    echo "tuning_capacitor{$group}_f $&tuning" >> loadpull.params
  end
  alter iprobe{$group} ac = 0
end
alter vsource ac = 1
destroy all

* Drive each load from 15 dB below to 6 dB above the input that would give
* the class-A power 0.35 V x Idc at small-signal gain. The 1 dB point lies
* 2 to 3 dB above that input at every load.
echo "load_ohm pin_dbm file" > sweep.txt
foreach resistance 14 17.2 21.2 26.1 32.2 39.6 48.8 60
  let quarter = 4*$resistance
  foreach group 1 2 3 4
    alter rtuner{$group} = $&quarter
  end
  ac lin 1 60g 60g
  let load_w = (mag(v(stage_load1))^2 + mag(v(stage_load2))^2 + mag(v(stage_load3))^2 + mag(v(stage_load4))^2)/(8*$resistance)
  let gain_db = 10*log10(load_w*8*50)
  let base_dbm = 10*log10(0.35*$idle/2/1e-3) - gain_db
  set base = "$&base_dbm"
  destroy
  foreach offset -15 -2 0 1 2 3 4 6
    let pin_dbm = $base + ($offset)
    let emf = sqrt(8*50*1e-3*10^(pin_dbm/10))
    alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
    save v(stage_load1) v(stage_load2) v(stage_load3) v(stage_load4)
    tran 0.25p 2n 0 0.25p
    wrdata load{$resistance}_{$offset}.txt v(stage_load1) v(stage_load2) v(stage_load3) v(stage_load4)
    echo "$resistance $&pin_dbm load{$resistance}_{$offset}.txt" >> sweep.txt
    destroy
  end
end
.endc
.end
