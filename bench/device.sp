Comla one-emitter device bench
.param rload=400 ic_bias=1m

* transit frequency: collector held at vdd, base swept
vcol col 0 {vdd}
vbase base 0 dc 0.85 ac 1
xq1 col base 0 0 npn13G2 Nx=1

* load line: choke feed, DC-blocked load, stiff base drive
vsupply supply 0 {vdd}
lchoke supply col2 10n
vprobe col2 collector2 0
xq2 collector2 base2 0 0 npn13G2 Nx=1
cblock col2 load 10p
rload load 0 {rload}
vdrive drive 0 dc 0.85 sin(0.85 0 60g 0 0 0)
rdrive drive base2 5

.control
set wr_singlescale
set wr_vecnames
echo "ic_a ft_hz" > ft.txt

* sweep the base and record Ic and fT at each point
foreach vbe 0.82 0.84 0.86 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99 1.00 1.02
  alter vbase dc = $vbe
  op
  let ic = -i(vcol)
  set current = "$&ic"
  ac lin 1 20g 20g
  let ft = abs(i(vcol)/i(vbase))*20e9
  echo "$current $&ft" >> ft.txt
  destroy all
end

* find the base voltage for the bias current
alter vbase dc = 0.85
dc vdrive 0.78 1.0 0.001
let ic = i(vprobe)
meas dc vbias find v(drive) when ic=1m
set bias = "$&vbias"
destroy all

* drive the load line at rising amplitude
let resistance = @rload[resistance]
echo "load_ohm $&resistance" > steps.txt
foreach amplitude 0.005 0.03 0.06 0.08 0.10 0.11 0.12 0.13 0.14 0.15 0.17 0.20
  alter vdrive dc = $bias
  alter @vdrive[sin] = [ $bias $amplitude 60g 0 0 0 ]
  save v(load) v(col2) i(vprobe) i(vsupply)
  tran 0.2p 4n 0 0.2p
  let vce = v(col2)
  let ic = i(vprobe)
  wrdata step{$amplitude}.txt v(load) vce ic
  echo "$amplitude step{$amplitude}.txt" >> steps.txt
  destroy all
end
.endc
.end
