* Comla lumped coil

* The kit has no inductor model, so every coil is this lumped model. The
* series resistor is the DC resistance of the metal, so it alone drops
* collector headroom. The parallel resistor adds the rest of the loss and
* sets Q to exactly q at f.
.subckt comla_coil p n l=100p rdc=0.15 q=15 f=60g
.param reactance={6.283185307*f*l}
.param rparallel={reactance/(1/q - rdc/reactance)}
lcoil p inner {l}
rdc inner n {rdc}
rloss p n {rparallel}
.ends comla_coil
