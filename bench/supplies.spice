* Comla supplies and bench references
.include reference.spice

* supplies, each through its bond wire and pad
.include supply_path.spice
vcc vcc_supply 0 {vdd}
vddl vddl_supply 0 {vddl}
vrail reference_rail 0 {reference_rail}

* back-off code from a logic driver of about 1 kohm over its wire, at full bias (dc 0) unless a run sets the bits
.param bit1=0 bit0=0
vbo1 bo1_driver 0 dc {bit1*vddl}
rbo1 bo1_driver bo1 1k
cbo1 bo1 0 20f
vbo0 bo0_driver 0 dc {bit0*vddl}
rbo0 bo0_driver bo0 1k
cbo0 bo0 0 20f

* references, each through a meter into its pin
iprogram1 0 program1 {iref_drv}
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0
iprogram2 0 program2 {iref_out}
xreference2 iref2_source program2 reference_rail comla_reference
vmeter2 iref2_source iref2 0
