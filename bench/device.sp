Comla one-emitter device bench
.include emitter_line.spice

* transit frequency: collector held at vdd, base swept
vcol col 0 {vdd}
vbase base 0 dc 0.85 ac 1
xq1 col base 0 0 npn13G2 Nx=1

.control
save all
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
.endc
.end
