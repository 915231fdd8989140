* Comla two-stage amplifier
.include comla_coil.spice

* Coil DC resistance is taken as 1.5 mohm per pH of TopMetal2 winding.

* input match and driver, up to the driver collector d1
.subckt comla_front rfin d1 iref1 vcc vddl gnd
xlb1 rfin in1 comla_coil l=10p rdc=0.015
xlp1 rfin gnd comla_coil l=151p rdc=0.2265
xdrv in1 d1 e1 iref1 vcc vddl gnd comla_drv
xle1 e1 gnd comla_coil l=25p rdc=0.0375

* The driver feed is also the shunt arm of the high-pass interstage, whose
* series arm is the coupling capacitor of each output unit.
xlc1 vcc d1 comla_coil l=44p rdc=0.066

* port wire loads until the cell is drawn
xwire_in1 in1 gnd cparasitic c=5f
xwire_d1 d1 gnd cparasitic c=10f
xwire_e1 e1 gnd cparasitic c=5f
.ends comla_front

* Output array with its bus, emitter coil and collector feed. The four
* groups sit in a row. Each bus runs from its root at the centre of the row
* to a branch point between two groups (trunk), then to each group (branch).
* Straps are TopMetal2, 4 um wide and 3 um thick, with
*   L = 0.2 nH/mm * l * (ln(2 l / (w + t)) + 0.5)
*   R = 11 mohm/sq * l / w
* Floor-plan estimate: trunk 30 um (16 pH), branch 15 um (6 pH). The
* drawn lengths may move these by half either way, so tree_scale scales
* every segment for sensitivity runs (signoff sim --at tree_scale=0.6).
.param tree_scale=1
.subckt comla_array in c2 out iref vcc vddl gnd
xout in1 in2 in3 in4 col1 col2 col3 col4 emit1 emit2 emit3 emit4 c2 out iref vcc vddl gnd comla_out

* base bus
xbase_trunk12 in inb12 comla_coil l={16p*tree_scale} rdc={0.083*tree_scale}
xbase_trunk34 in inb34 comla_coil l={16p*tree_scale} rdc={0.083*tree_scale}
xbase_branch1 inb12 in1 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xbase_branch2 inb12 in2 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xbase_branch3 inb34 in3 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xbase_branch4 inb34 in4 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}

* collector bus
xcol_trunk12 c2 colb12 comla_coil l={16p*tree_scale} rdc={0.083*tree_scale}
xcol_trunk34 c2 colb34 comla_coil l={16p*tree_scale} rdc={0.083*tree_scale}
xcol_branch1 colb12 col1 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xcol_branch2 colb12 col2 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xcol_branch3 colb34 col3 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xcol_branch4 colb34 col4 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}

* emitter bus
xemit_trunk12 e2 emitb12 comla_coil l={16p*tree_scale} rdc={0.083*tree_scale}
xemit_trunk34 e2 emitb34 comla_coil l={16p*tree_scale} rdc={0.083*tree_scale}
xemit_branch1 emitb12 emit1 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xemit_branch2 emitb12 emit2 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xemit_branch3 emitb34 emit3 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}
xemit_branch4 emitb34 emit4 comla_coil l={6p*tree_scale} rdc={0.041*tree_scale}

* emitter coil and collector feed
xle2 e2 gnd comla_coil l=1p rdc=0.0015
xlc2 vcc c2 comla_coil l=116p rdc=0.174

* port wire loads until the cell is drawn
xwire_in1 in1 gnd cparasitic c=3f
xwire_in2 in2 gnd cparasitic c=3f
xwire_in3 in3 gnd cparasitic c=3f
xwire_in4 in4 gnd cparasitic c=3f
xwire_col1 col1 gnd cparasitic c=4f
xwire_col2 col2 gnd cparasitic c=4f
xwire_col3 col3 gnd cparasitic c=4f
xwire_col4 col4 gnd cparasitic c=4f
xwire_emit1 emit1 gnd cparasitic c=3f
xwire_emit2 emit2 gnd cparasitic c=3f
xwire_emit3 emit3 gnd cparasitic c=3f
xwire_emit4 emit4 gnd cparasitic c=3f
xwire_c2 c2 gnd cparasitic c=5f
xwire_out out gnd cparasitic c=5f
.ends comla_array

* interstage strap, output array and output match
.subckt comla_back d1 rfout iref2 vcc vddl gnd
xls1 d1 in2 comla_coil l=3p rdc=0.0045
xarray in2 c2 rfout iref2 vcc vddl gnd comla_array
xlo rfout gnd comla_coil l=100p rdc=0.15
.ends comla_back

.subckt comla rfin rfout iref1 iref2 vcc vddl gnd
xfront rfin d1 iref1 vcc vddl gnd comla_front
xback d1 rfout iref2 vcc vddl gnd comla_back
.ends comla
