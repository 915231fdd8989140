* Comla supplies and bench references
.include reference.spice

* supplies
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vrail reference_rail 0 {reference_rail}

* references, each through a meter into its pin
iprogram1 0 program1 {iref_drv}
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0
iprogram2 0 program2 {iref_out}
xreference2 iref2_source program2 reference_rail comla_reference
vmeter2 iref2_source iref2 0
