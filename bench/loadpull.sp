Comla output stage load-pull
.include ../netlist/comla.spice
.include emitter_line.spice
.param iref_out=1m

* supplies and the output-stage reference
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmeter vcc feed 0
iref 0 iref {iref_out}
rsource_ref iref 0 100k

* output stage with its bus, emitter coil and collector feed
xdut stage_in stage_col stage_out iref feed vddl 0 comla_array
rout stage_out 0 1meg

* 50 ohm source
vsource source 0 dc 0 ac 0 sin(0 0 60g 0 0 0)
rsource source stage_in 50

* tuner at the collector root: probe, tuning elements and swept load
iprobe 0 stage_col dc 0 ac 0
ltune stage_col tune 1u
ctune_block tune 0 100p
ctune stage_col 0 1a
cload_block stage_col stage_load 100p
rtuner stage_load 0 1g

.control
set wr_singlescale
set wr_vecnames
save all

* record the idle point
op
let idle_a = i(vmeter)
let vce_a = (v(xdut.col1) - v(xdut.emit1) + v(xdut.col2) - v(xdut.emit2) + v(xdut.col3) - v(xdut.emit3) + v(xdut.col4) - v(xdut.emit4))/4
set idle = "$&idle_a"
echo "idle_a $&idle_a" > loadpull.params
echo "vce_idle_v $&vce_a" >> loadpull.params

* tune out the collector susceptance with the load absent
alter iprobe ac = 1
ac lin 1 60g 60g
let susceptance = imag(1/v(stage_col))
let omega = 2*pi*60e9
if susceptance > 0
  let tuning = 1/(omega*susceptance)
  alter ltune = $&tuning
  echo "tuning_inductor_h $&tuning" >> loadpull.params
else
  let tuning = -susceptance/omega
  alter ctune = $&tuning
  echo "tuning_capacitor_f $&tuning" >> loadpull.params
end
alter iprobe ac = 0
alter vsource ac = 1
destroy all

* Drive each load from 15 dB below to 6 dB above the input that would give
* the class-A power 0.35 V x Idc at small-signal gain. The 1 dB point lies
* 2 to 3 dB above that input at every load.
echo "load_ohm pin_dbm file" > sweep.txt
foreach resistance 14 17.2 21.2 26.1 32.2 39.6 48.8 60
  alter rtuner = $resistance
  ac lin 1 60g 60g
  let gain_db = db(mag(v(stage_load))^2/(2*$resistance)*8*50)/2
  let base_dbm = 10*log10(0.35*$idle/2/1e-3) - gain_db
  set base = "$&base_dbm"
  destroy
  foreach offset -15 -2 0 1 2 3 4 6
    let pin_dbm = $base + ($offset)
    let emf = sqrt(8*50*1e-3*10^(pin_dbm/10))
    alter @vsource[sin] = [ 0 $&emf 60g 0 0 0 ]
    save v(stage_load)
    tran 0.25p 2n 0 0.25p
    wrdata load{$resistance}_{$offset}.txt v(stage_load)
    echo "$resistance $&pin_dbm load{$resistance}_{$offset}.txt" >> sweep.txt
    destroy
  end
end
.endc
.end
