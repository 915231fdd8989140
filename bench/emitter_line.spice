* One npn13G2 emitter on a load line

* choke feed, DC-blocked load, stiff base drive
vsupply supply 0 {vdd}
lchoke supply col2 10n
vprobe col2 collector2 0
xq2 collector2 base2 0 0 npn13G2 Nx=1
cblock col2 load 10p
rload load 0 400
vdrive drive 0 dc 0.85 sin(0.85 0 60g 0 0 0)
rdrive drive base2 5

.control
set wr_singlescale
set wr_vecnames

* find the base voltage for 1 mA
dc vdrive 0.78 1.0 0.001
let ic = i(vprobe)
meas dc vbias find v(drive) when ic=1m
set bias = "$&vbias"
destroy all

* drive at rising amplitude
let resistance = @rload[resistance]
echo "load_ohm $&resistance" > steps.txt
foreach amplitude 0.005 0.03 0.06 0.08 0.10 0.11 0.12 0.13 0.14 0.15 0.17 0.20
  alter vdrive dc = $bias
  alter @vdrive[sin] = [ $bias $amplitude 60g 0 0 0 ]
  save v(load) v(col2) i(vprobe)
  tran 0.2p 4n 0 0.2p
  let vce = v(col2)
  let ic = i(vprobe)
  wrdata step{$amplitude}.txt v(load) vce ic
  echo "$amplitude step{$amplitude}.txt" >> steps.txt
  destroy all
end
.endc
