* Comla supplies' way to the amplifier
.include ../netlist/comla_supply.spice

* each supply source drives its _supply node
xvcc_path vcc_supply vcc 0 comla_supply
xvddl_path vddl_supply vddl 0 comla_supply
