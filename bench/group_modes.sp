Comla group-to-group modes of the output array
.include ../netlist/comla.spice
.include supplies.spice

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla
rsource rfin 0 50
rload rfout 0 50

* test currents into the group inputs and the group collectors
ibase1 0 xdut.xback.xarray.in1 dc 0 ac 0
ibase2 0 xdut.xback.xarray.in2 dc 0 ac 0
ibase3 0 xdut.xback.xarray.in3 dc 0 ac 0
ibase4 0 xdut.xback.xarray.in4 dc 0 ac 0
icol1 0 xdut.xback.xarray.col1 dc 0 ac 0
icol2 0 xdut.xback.xarray.col2 dc 0 ac 0
icol3 0 xdut.xback.xarray.col3 dc 0 ac 0
icol4 0 xdut.xback.xarray.col4 dc 0 ac 0

* 1 ps kick of 10 mA into the input of group 1, with 0.2 ps edges
ikick 0 xdut.xback.xarray.in1 dc 0 pwl(0 0 {kick_at} 0 {kick_at+0.2p} 10m {kick_at+0.8p} 10m {kick_at+1p} 0)
.param kick_at=20p

.control
set wr_singlescale
set wr_vecnames

* Each odd pattern drives +1 A or -1 A into the four groups, so the pattern
* impedance is the weighted sum of the four voltages over 4. Its real part
* must stay positive: a group-difference mode that gives power back at some
* frequency is a negative resistance that the ports cannot see.
foreach loss 0 1
  alterparam coil_series_loss = $loss
  reset

  * outer groups against inner groups, into the bases
  alter @ibase1[acmag] = 1
  alter @ibase2[acmag] = 1
  alter @ibase3[acmag] = 1
  alter @ibase4[acmag] = 1
  alter @ibase2[acphase] = 180
  alter @ibase3[acphase] = 180
  ac lin 450 1g 450g
  let zmode = (v(xdut.xback.xarray.in1) - v(xdut.xback.xarray.in2) - v(xdut.xback.xarray.in3) + v(xdut.xback.xarray.in4))/4
  let zreal = real(zmode)
  meas ac base_outer_{$loss} min zreal
  meas ac base_outer_at_{$loss} min_at zreal
  let found = base_outer_{$loss}
  set base_outer_{$loss} = "$&found"

  * left pair against right pair, into the bases
  alter @ibase2[acphase] = 0
  alter @ibase4[acphase] = 180
  ac lin 450 1g 450g
  let zmode = (v(xdut.xback.xarray.in1) + v(xdut.xback.xarray.in2) - v(xdut.xback.xarray.in3) - v(xdut.xback.xarray.in4))/4
  let zreal = real(zmode)
  meas ac base_side_{$loss} min zreal
  meas ac base_side_at_{$loss} min_at zreal
  let found = base_side_{$loss}
  set base_side_{$loss} = "$&found"

  * alternate groups, into the bases
  alter @ibase2[acphase] = 180
  alter @ibase3[acphase] = 0
  ac lin 450 1g 450g
  let zmode = (v(xdut.xback.xarray.in1) - v(xdut.xback.xarray.in2) + v(xdut.xback.xarray.in3) - v(xdut.xback.xarray.in4))/4
  let zreal = real(zmode)
  meas ac base_alternate_{$loss} min zreal
  meas ac base_alternate_at_{$loss} min_at zreal
  let found = base_alternate_{$loss}
  set base_alternate_{$loss} = "$&found"
  alter @ibase1[acmag] = 0
  alter @ibase2[acmag] = 0
  alter @ibase3[acmag] = 0
  alter @ibase4[acmag] = 0

  * outer groups against inner groups, into the collectors
  alter @icol1[acmag] = 1
  alter @icol2[acmag] = 1
  alter @icol3[acmag] = 1
  alter @icol4[acmag] = 1
  alter @icol2[acphase] = 180
  alter @icol3[acphase] = 180
  ac lin 450 1g 450g
  let zmode = (v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.col3) + v(xdut.xback.xarray.col4))/4
  let zreal = real(zmode)
  meas ac col_outer_{$loss} min zreal
  meas ac col_outer_at_{$loss} min_at zreal
  let found = col_outer_{$loss}
  set col_outer_{$loss} = "$&found"

  * left pair against right pair, into the collectors
  alter @icol2[acphase] = 0
  alter @icol4[acphase] = 180
  ac lin 450 1g 450g
  let zmode = (v(xdut.xback.xarray.col1) + v(xdut.xback.xarray.col2) - v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.col4))/4
  let zreal = real(zmode)
  meas ac col_side_{$loss} min zreal
  meas ac col_side_at_{$loss} min_at zreal
  let found = col_side_{$loss}
  set col_side_{$loss} = "$&found"

  * alternate groups, into the collectors
  alter @icol2[acphase] = 180
  alter @icol3[acphase] = 0
  ac lin 450 1g 450g
  let zmode = (v(xdut.xback.xarray.col1) - v(xdut.xback.xarray.col2) + v(xdut.xback.xarray.col3) - v(xdut.xback.xarray.col4))/4
  let zreal = real(zmode)
  meas ac col_alternate_{$loss} min zreal
  meas ac col_alternate_at_{$loss} min_at zreal
  let found = col_alternate_{$loss}
  set col_alternate_{$loss} = "$&found"
  alter @icol1[acmag] = 0
  alter @icol2[acmag] = 0
  alter @icol3[acmag] = 0
  alter @icol4[acmag] = 0
  alter @icol2[acphase] = 0
  alter @icol4[acphase] = 0

  * Kick group 1 and follow the spread of the four group voltages about
  * their mean, at the inputs and at the collectors, each taken from its
  * value just before the kick so that the static offsets of the groups drop
  * out. The spread late after the kick over the spread just after it must
  * be small.
  save xdut.xback.xarray.in1 xdut.xback.xarray.in2 xdut.xback.xarray.in3 xdut.xback.xarray.in4 xdut.xback.xarray.col1 xdut.xback.xarray.col2 xdut.xback.xarray.col3 xdut.xback.xarray.col4
  tran 0.05p 420p 0 0.05p
  meas tran rest_in1 find v(xdut.xback.xarray.in1) at=19p
  meas tran rest_in2 find v(xdut.xback.xarray.in2) at=19p
  meas tran rest_in3 find v(xdut.xback.xarray.in3) at=19p
  meas tran rest_in4 find v(xdut.xback.xarray.in4) at=19p
  meas tran rest_col1 find v(xdut.xback.xarray.col1) at=19p
  meas tran rest_col2 find v(xdut.xback.xarray.col2) at=19p
  meas tran rest_col3 find v(xdut.xback.xarray.col3) at=19p
  meas tran rest_col4 find v(xdut.xback.xarray.col4) at=19p
  let base1 = v(xdut.xback.xarray.in1) - rest_in1
  let base2 = v(xdut.xback.xarray.in2) - rest_in2
  let base3 = v(xdut.xback.xarray.in3) - rest_in3
  let base4 = v(xdut.xback.xarray.in4) - rest_in4
  let col1 = v(xdut.xback.xarray.col1) - rest_col1
  let col2 = v(xdut.xback.xarray.col2) - rest_col2
  let col3 = v(xdut.xback.xarray.col3) - rest_col3
  let col4 = v(xdut.xback.xarray.col4) - rest_col4
  let base_mean = (base1 + base2 + base3 + base4)/4
  let base_spread = sqrt(((base1 - base_mean)^2 + (base2 - base_mean)^2 + (base3 - base_mean)^2 + (base4 - base_mean)^2)/4)
  let col_mean = (col1 + col2 + col3 + col4)/4
  let col_spread = sqrt(((col1 - col_mean)^2 + (col2 - col_mean)^2 + (col3 - col_mean)^2 + (col4 - col_mean)^2)/4)
  wrdata kick{$loss}.txt base_spread col_spread
  meas tran base_early_{$loss} max base_spread from=20p to=70p
  meas tran base_late_{$loss} max base_spread from=370p to=420p
  meas tran col_early_{$loss} max col_spread from=20p to=70p
  meas tran col_late_{$loss} max col_spread from=370p to=420p
  let base_ratio = base_late_{$loss}/base_early_{$loss}
  let col_ratio = col_late_{$loss}/col_early_{$loss}
  set base_ratio_{$loss} = "$&base_ratio"
  set col_ratio_{$loss} = "$&col_ratio"
  destroy all
end

* keep the worse of the two loss forms
compose zbase values $base_outer_0 $base_side_0 $base_alternate_0 $base_outer_1 $base_side_1 $base_alternate_1
compose zcol values $col_outer_0 $col_side_0 $col_alternate_0 $col_outer_1 $col_side_1 $col_alternate_1
compose rbase values $base_ratio_0 $base_ratio_1
compose rcol values $col_ratio_0 $col_ratio_1
let zodd_base_ohm = vecmin(zbase)
let zodd_col_ohm = vecmin(zcol)
let kick_base_ratio = vecmax(rbase)
let kick_col_ratio = vecmax(rcol)
print zodd_base_ohm zodd_col_ohm kick_base_ratio kick_col_ratio
.endc
.end
