* Comla supplies and bench references
.param iref_drv=1m iref_out=1m

* supplies, and references with 100 kohm source resistance
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref1 0 iref1_source {iref_drv}
rsource1 iref1_source 0 100k
vmeter1 iref1_source iref1 0
iref2 0 iref2_source {iref_out}
rsource2 iref2_source 0 100k
vmeter2 iref2_source iref2 0
