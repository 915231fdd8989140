Comla S-parameters with 50 ohm ports
.include ../netlist/comla.spice
.include supplies.spice

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla

* ports: EMF of 1 V behind 50 ohm on the driven side
vport1 source1 0 dc 0 ac 1
rport1 source1 rfin 50
vport2 source2 0 dc 0 ac 0
rport2 source2 rfout 50

.control
set wr_singlescale
set wr_vecnames

* drive port 1
ac lin 150 1g 150g
let v1 = v(rfin)
let v2 = v(rfout)
wrdata port1.txt v1 v2

* drive port 2
alter vport1 ac = 0
alter vport2 ac = 1
ac lin 150 1g 150g
let v1 = v(rfin)
let v2 = v(rfout)
wrdata port2.txt v1 v2
.endc
.end
