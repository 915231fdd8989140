* Comla lumped coil

* The kit has no inductor model, so every coil is this lumped model. The
* series resistor rdc is the DC resistance of the metal, so it alone drops
* collector headroom. The rest of the loss sets Q to exactly q at f.
*
* By default the rest of the loss is a parallel resistor, so Q falls above f,
* which flatters stability at the top of a sweep. A bench that sets
* coil_series_loss = 1 after its includes puts it in series instead, so Q
* rises with frequency. The extra series resistor is bypassed at DC by a coil
* of 100 l, which keeps the DC drop at rdc and acts above a few GHz.
.param coil_series_loss=0

.subckt comla_coil p n l=100p rdc=0.15 q=15 f=60g series={coil_series_loss}
.param reactance={6.283185307*f*l}
lcoil p inner {l}
.if (series > 0.5)
rdc inner mid {rdc}
rextra mid n {reactance/q - rdc}
lbypass mid n {100*l}
.else
rdc inner n {rdc}
rloss p n {reactance/(1/q - rdc/reactance)}
.endif
.ends comla_coil
