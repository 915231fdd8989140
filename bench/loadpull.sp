Comla output stage load-pull
.include ../netlist/comla.spice
.include reference.spice

* supplies through their bond wires and pads, and the output-stage reference
.include supply_path.spice
vcc vcc_supply 0 {vdd}
vddl vddl_supply 0 {vddl}
vmeter vcc feed 0
vrail reference_rail 0 {reference_rail}

* back-off code from a logic driver of about 1 kohm over its wire, at full bias (dc 0) unless a run sets the bits
.param bit1=0 bit0=0
vbo1 bo1_driver 0 dc {bit1*vddl}
rbo1 bo1_driver bo1 1k
cbo1 bo1 0 20f
vbo0 bo0_driver 0 dc {bit0*vddl}
rbo0 bo0_driver bo0 1k
cbo0 bo0 0 20f
iprogram 0 program {iref_out}
xreference iref program reference_rail comla_reference

* output stage with its bus, emitter coil and collector feed
xdut stage_in stage_col stage_out iref feed vddl 0 bo1 bo0 comla_array
rout stage_out 0 1meg

* 50 ohm source
vsource source 0 dc 0 ac 0 sin(0 0 60g 0 0 0)
rsource source stage_in 50

* Each group collector gets a probe, tuning elements and a quarter of the
* swept load, so that the bus carries no RF and the load is the one that the
* load line of the transistors sees.
iprobe1 0 xdut.col1 dc 0 ac 0
ltune1 xdut.col1 tune1 1u
ctune_block1 tune1 0 100p
ctune1 xdut.col1 0 1a
cload_block1 xdut.col1 stage_load1 100p
rtuner1 stage_load1 0 1g
iprobe2 0 xdut.col2 dc 0 ac 0
ltune2 xdut.col2 tune2 1u
ctune_block2 tune2 0 100p
ctune2 xdut.col2 0 1a
cload_block2 xdut.col2 stage_load2 100p
rtuner2 stage_load2 0 1g
iprobe3 0 xdut.col3 dc 0 ac 0
ltune3 xdut.col3 tune3 1u
ctune_block3 tune3 0 100p
ctune3 xdut.col3 0 1a
cload_block3 xdut.col3 stage_load3 100p
rtuner3 stage_load3 0 1g
iprobe4 0 xdut.col4 dc 0 ac 0
ltune4 xdut.col4 tune4 1u
ctune_block4 tune4 0 100p
ctune4 xdut.col4 0 1a
cload_block4 xdut.col4 stage_load4 100p
rtuner4 stage_load4 0 1g

* probes of the five collectors for the tuning
esense1 sense1 0 xdut.col1 0 1
esense2 sense2 0 xdut.col2 0 1
esense3 sense3 0 xdut.col3 0 1
esense4 sense4 0 xdut.col4 0 1
esense5 sense5 0 emitter_col 0 1

* One npn13G2 emitter beside the array, tuned the same way and loaded with
* the array's load times the number of units. Its own optimum, scaled back by
* the number of units, is the load-line value. It is biased like an array
* unit, through a 3.1 kohm ballast, because a stiff base lets its heating
* drift the power for longer than the run; the RF comes from 5 ohm through
* 0.2 pF, which settles in 0.6 ns behind the ballast.
vemitter_supply emitter_supply 0 {vdd}
lemitter_choke emitter_supply emitter_col 50n
vemitter_probe emitter_col emitter_collector 0
xemitter emitter_collector emitter_base 0 0 npn13G2 Nx=1
iprobe5 0 emitter_col dc 0 ac 0
ltune5 emitter_col emitter_tune 1u
ctune_block5 emitter_tune 0 100p
ctune5 emitter_col 0 1a
cemitter_block emitter_col emitter_load 1p
remitter_load emitter_load 0 1g
vemitter_bias emitter_bias 0 dc 0.88
remitter_ballast emitter_bias emitter_base 3.1k
vemitter_drive emitter_drive 0 dc 0 ac 0 sin(0 0 60g 0 0 0)
remitter_drive emitter_drive emitter_feed 5
cemitter_couple emitter_feed emitter_base 0.2p

.control
set wr_singlescale
set wr_vecnames
save all

* bias the emitter at 1 mA
dc vemitter_bias 0.80 0.95 0.001
let emitter_ic = i(vemitter_probe)
meas dc emitter_bias_v find v(emitter_bias) when emitter_ic=1m
set bias = "$&emitter_bias_v"
alter vemitter_bias dc = $bias
destroy all

* record the idle point and the number of units
op
let idle_a = i(vmeter)
let emitter_idle_a = i(vemitter_probe)
let units = idle_a/emitter_idle_a
let vce_a = (v(xdut.col1) - v(xdut.emit1) + v(xdut.col2) - v(xdut.emit2) + v(xdut.col3) - v(xdut.emit3) + v(xdut.col4) - v(xdut.emit4))/4
set idle = "$&idle_a"
set emitter_idle = "$&emitter_idle_a"
set units = "$&units"
echo "idle_a $&idle_a" > loadpull.params
echo "emitter_idle_a $&emitter_idle_a" >> loadpull.params
echo "vce_idle_v $&vce_a" >> loadpull.params
destroy all

* tune out the collector susceptance of each group and of the emitter (5)
foreach probe 1 2 3 4 5
  alter iprobe{$probe} ac = 1
end
ac lin 1 60g 60g
let omega = 2*pi*60e9
foreach probe 1 2 3 4 5
  let susceptance = imag(1/v(sense{$probe}))
  if susceptance > 0
    let tuning = 1/(omega*susceptance)
    alter ltune{$probe} = $&tuning
    echo "ltune{$probe} $&tuning" >> loadpull.params
  else
    let tuning = -susceptance/omega
    alter ctune{$probe} = $&tuning
    echo "ctune{$probe} $&tuning" >> loadpull.params
  end
  alter iprobe{$probe} ac = 0
end
alter vsource ac = 1
alter vemitter_drive ac = 1
destroy all

* Drive each load from 15 dB below to 6 dB above the input that would give
* the class-A power 0.35 V x Idc at small-signal gain. The 1 dB point lies
* 2 to 3 dB above that input at every load. The emitter's drive is set the
* same way from its own gain and idle current, because its load is the
* array's times the unit count, and a fixed drive would compress it below
* the second level on the highest loads. Each level runs 3 ns, since the
* heating and the bias loop still move the power by 0.05 dB at 2 ns.
echo "load_ohm pin_dbm emitter_v file" > sweep.txt
foreach resistance 16 19.8 24.5 30.3 37.5 46.4
  let quarter = 4*$resistance
  let emitter_ohm = $units*$resistance
  foreach group 1 2 3 4
    alter rtuner{$group} = $&quarter
  end
  alter remitter_load = $&emitter_ohm
  ac lin 1 60g 60g
  let load_w = (mag(v(stage_load1))^2 + mag(v(stage_load2))^2 + mag(v(stage_load3))^2 + mag(v(stage_load4))^2)/(8*$resistance)
  let gain_db = 10*log10(load_w*8*50)
  let base_dbm = 10*log10(0.35*$idle/2/1e-3) - gain_db
  let emitter_base_v = sqrt(0.35*$emitter_idle*$units*$resistance)/mag(v(emitter_load))
  set base = "$&base_dbm"
  set emitter_level = "$&emitter_base_v"
  echo "emitter_drive_v_$resistance $&emitter_base_v" >> loadpull.params
  destroy
  foreach offset -15 0 1 2 3 4 6
    let pin_dbm = $base + ($offset)
    let emf = sqrt(8*50*1e-3*10^(pin_dbm/10))
    let amplitude = $emitter_level*10^(($offset)/20)
    alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
    alter @vemitter_drive[sin] = [ 0 $&amplitude 60g 0 0 0 ]
    save v(stage_load1) v(stage_load2) v(stage_load3) v(stage_load4) v(emitter_load)
    tran 0.25p 3n 0 0.25p
    wrdata load{$resistance}_{$offset}.txt v(stage_load1) v(stage_load2) v(stage_load3) v(stage_load4) v(emitter_load)
    echo "$resistance $&pin_dbm $&amplitude load{$resistance}_{$offset}.txt" >> sweep.txt
    destroy
  end
end
.endc
.end
