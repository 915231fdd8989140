* Comla two-stage amplifier
.include comla_coil.spice

* Coil DC resistance is taken as 1.5 mohm per pH of TopMetal2 winding.

* input match and driver, up to the driver collector d1
.subckt comla_front rfin d1 iref1 vcc vddl gnd
xlb1 rfin in1s comla_coil l=11.1p rdc=0.01665
xlp1 rfin gnd comla_coil l=103.7p rdc=0.1555
xdrv in1 d1 e1 iref1 vcc vddl gnd comla_drv
xle1 e1s gnd comla_coil l=23.5p rdc=0.03525

* The driver feed is also the shunt arm of the high-pass interstage, whose
* series arm is the coupling capacitor of each output unit.
xlc1 vcc d1 comla_coil l=35.6p rdc=0.0534

* Stubs inside the drawn driver, which extraction leaves out: the input stub
* (TopMetal1, 10.1 um from the CIN bar to the port) and the emitter stub
* (TopMetal2, 6.6 um from the emitters to the port).
xin_stub in1s in1 comla_coil l=3.46p rdc=0.045
xemit_stub e1 e1s comla_coil l=1.50p rdc=0.018
.ends comla_front

* Output array with its bus, emitter coil and collector feed. The four
* groups sit in a row around CO. Each bus runs from its root at the centre of
* the row to a branch point between two groups (trunk, 32.5 um), then to each
* group (branch, 14 um), along the cell edge. Straps are 4 um wide, with
*   L = 0.2 nH/mm * l * (ln(2 l / (w + t)) + 0.5)
*   R = rsh * l / w
* on TopMetal1 (base and collector, 2 um thick, 18 mohm/sq) and TopMetal2
* (emitter, 3 um thick, 11 mohm/sq). Each emitter branch also carries the
* 6.6 um stub inside the cell from the emitters to the port (1.50 pH), and
* each base branch the 4.2 um input stub from the CC bar to the port (0.70 pH).
.subckt comla_array in c2 out iref vcc vddl gnd bo1 bo0
xout in1 in2 in3 in4 col1 col2 col3 col4 emit1 emit2 emit3 emit4 c2 outs iref vcc vddl gnd bo1 bo0 comla_out

* base bus
xbase_trunk12 in inb12 comla_coil l=18.72p rdc=0.146
xbase_trunk34 in inb34 comla_coil l=18.72p rdc=0.146
xbase_branch1 inb12 in1 comla_coil l=6.41p rdc=0.082
xbase_branch2 inb12 in2 comla_coil l=6.41p rdc=0.082
xbase_branch3 inb34 in3 comla_coil l=6.41p rdc=0.082
xbase_branch4 inb34 in4 comla_coil l=6.41p rdc=0.082

* collector bus
xcol_trunk12 c2 colb12 comla_coil l=18.72p rdc=0.146
xcol_trunk34 c2 colb34 comla_coil l=18.72p rdc=0.146
xcol_branch1 colb12 col1 comla_coil l=5.71p rdc=0.063
xcol_branch2 colb12 col2 comla_coil l=5.71p rdc=0.063
xcol_branch3 colb34 col3 comla_coil l=5.71p rdc=0.063
xcol_branch4 colb34 col4 comla_coil l=5.71p rdc=0.063

* emitter bus
xemit_trunk12 e2 emitb12 comla_coil l=17.72p rdc=0.089
xemit_trunk34 e2 emitb34 comla_coil l=17.72p rdc=0.089
xemit_branch1 emitb12 emit1 comla_coil l=6.78p rdc=0.057
xemit_branch2 emitb12 emit2 comla_coil l=6.78p rdc=0.057
xemit_branch3 emitb34 emit3 comla_coil l=6.78p rdc=0.057
xemit_branch4 emitb34 emit4 comla_coil l=6.78p rdc=0.057

* The output strap inside the cell runs 17 um on TopMetal2 from the CO
* bottom plate to the out port.
xout_strap outs out comla_coil l=7.07p rdc=0.047

* emitter coil and collector feed
xle2 e2 gnd comla_coil l=1p rdc=0.0015
xlc2 vcc c2 comla_coil l=124.8p rdc=0.1872
.ends comla_array

* interstage strap, output array and output match
.subckt comla_back d1 rfout iref2 vcc vddl gnd bo1 bo0
xls1 d1 in2 comla_coil l=3.1p rdc=0.00465
xarray in2 c2 rfout iref2 vcc vddl gnd bo1 bo0 comla_array
xlo rfout gnd comla_coil l=137.8p rdc=0.2067
.ends comla_back

.subckt comla rfin rfout iref1 iref2 vcc vddl gnd bo1 bo0
xfront rfin d1 iref1 vcc vddl gnd comla_front
xback d1 rfout iref2 vcc vddl gnd bo1 bo0 comla_back
.ends comla
