Comla gain from the driver collector to the load
.include ../netlist/comla.spice
.include supplies.spice

* both halves of the amplifier, joined at the driver collector
xfront rfin d1 iref1 vcc vddl 0 comla_front
xback d1 rfout iref2 vcc vddl 0 comla_back
rsource rfin 0 50
rload rfout 0 50

* 1 A test current into the driver collector
iinject 0 d1 dc 0 ac 1

.control
ac lin 1 60g 60g

* the power into d1 includes the driver's own output conductance
let p_in = real(v(d1))/2
let p_out = mag(v(rfout))^2/(2*50)
let g2_db = 10*log10(p_out/p_in)
let zd1_re_ohm = real(v(d1))
let zd1_im_ohm = imag(v(d1))
print g2_db zd1_re_ohm zd1_im_ohm
.endc
.end
