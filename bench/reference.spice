* Comla bench reference current
.param reference_rail=2.0 unit_current=1m units_drv=1 units_out=2
.param iref_drv={units_drv*unit_current} iref_out={units_out*unit_current}

* A current source fed from a rail, like the cascoded mirror output of an
* on-chip reference. The current into program (1 kohm) sets the output, which
* falls away as the pin comes within about 0.1 V of the rail. The rail sits
* 0.3 V above the highest settled pin (slow_cold).
.subckt comla_reference pin program rail knee=50m rout=1meg
rprogram program 0 1k
bsource rail pin i=v(program)/1e3*tanh(max(v(rail, pin), 0)/{knee})
routput rail pin {rout}
.ends comla_reference
