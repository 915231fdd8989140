* Comla two-stage amplifier
.include comla_coil.spice

* Coil DC resistance is taken as 1.5 mohm per pH of TopMetal2 winding.

* input match and driver, up to the driver collector d1
.subckt comla_front rfin d1 iref1 vcc vddl gnd
xlb1 rfin in1 comla_coil l=94p rdc=0.141
xdrv in1 d1 e1 iref1 vcc vddl gnd comla_drv
xle1 e1 gnd comla_coil l=18p rdc=0.027
xlc1 vcc d1 comla_coil l=33p rdc=0.0495

* port wire loads until the cell is drawn
xwire_in1 in1 gnd cparasitic c=5f
xwire_d1 d1 gnd cparasitic c=10f
xwire_e1 e1 gnd cparasitic c=5f
.ends comla_front

* interstage series coil, output stage and output match
.subckt comla_back d1 rfout iref2 vcc vddl gnd
xls1 d1 in2 comla_coil l=30p rdc=0.045
xout in2 c2 e2 rfout iref2 vcc vddl gnd comla_out
xle2 e2 gnd comla_coil l=5p rdc=0.0075
xlc2 vcc c2 comla_coil l=94p rdc=0.141
xlo rfout gnd comla_coil l=144p rdc=0.216

* port wire loads until the cell is drawn
xwire_in2 in2 gnd cparasitic c=10f
xwire_c2 c2 gnd cparasitic c=15f
xwire_e2 e2 gnd cparasitic c=10f
xwire_out rfout gnd cparasitic c=5f
.ends comla_back

.subckt comla rfin rfout iref1 iref2 vcc vddl gnd
xfront rfin d1 iref1 vcc vddl gnd comla_front
xback d1 rfout iref2 vcc vddl gnd comla_back
.ends comla
