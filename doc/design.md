# Comla design notes

Comla is sized by the load-line method of "Power Amplifier Design Methodology" (mmWave class-A PA Design Algorithm), run in its order: bias, collector swing, emitter count from OP1dB = V1·Ipp/4, degeneration, and the cascade split. Every figure here is from a schematic run, either `signoff sim signoff/comla.toml BENCH --corner CORNER` or the whole `signoff run signoff/comla.toml`, with the bench and corner named.

## Device figures

The device bench (bench/device.sp with measure/device.py, `make device`) takes one npn13G2 emitter (Nx = 1). It sweeps the base at VCE = vdd for fT, then drives the emitter on a 400 ohm load line through a choke at 60 GHz, at rising amplitude from a 5 ohm source, until the fundamental compresses by 1 dB.

| Figure | tt | slow_cold |
|---|---|---|
| Peak-fT current per emitter | 2.60 mA | 2.43 mA |
| Peak fT | 347 GHz | 302 GHz |
| fT at 1.0 mA | 303 GHz | 270 GHz |
| Knee (lowest VCE at 1 dB compression) | 0.43 V | 0.44 V |
| V1 at 1 dB compression | 0.58 V | 0.52 V |
| Ipp per emitter at 1 dB compression | 2.76 mA | 2.50 mA |
| Mean current at 1 dB compression (1.0 mA idle) | 1.33 mA | 1.25 mA |
| Swing ratio Ipp/Idc at 1 dB compression | 2.07 | 2.00 |
| OP1dB per emitter into 400 ohm | −3.8 dBm | −4.7 dBm |

## Bias

The peak-fT current is 2.6 mA per emitter, far above the 1.0 mA that the plan assumed. Biasing there would put the top of the swing near 5 mA, outside the model's 3 mA range, and 132 ohm of emitter and collector resistance per emitter would raise the knee to about 0.75 V, which leaves almost no swing under a 0.95 V supply. The fT curve is flat, so the emitters are biased at 1.0 mA instead, where fT is 303 GHz (87% of the peak). This is the first change from the CMOS design, where the bias sits at the peak-fT density itself. The peak current at compression is then 2.7 mA, inside the model's range.

## Collector swing

V1 is the supply less the DC drop of the collector and emitter coils less the knee. At slow_cold that is 0.95 V − 2 mV − 0.44 V = 0.51 V. The swing is centred on the supply, so the collector peaks at vdd + V1. At the compression drive the drive bench measures a peak of 1.45 V at fast_cold (1.05 V plus a 0.40 V swing), under the 1.6 V breakdown with 0.15 V to spare.

## Output stage

The output collector must give OP1dB,2 = 4.3 mW at slow_cold, which leaves margin for the cascade and the output match on the 3 dBm row. OP1dB = V1·Ipp/4 with V1 = 0.51 V needs Ipp = 34 mA, which the device bench's 2.50 mA per emitter turns into 14 emitters, and a load line R_LOPT = 2·V1/Ipp = 30 ohm. The drive bench then showed 14 units giving only 2.77 dBm at slow_hot with the collector still 0.1 V above the knee, so a current swing ran out first. The array was raised to 16 units at 1.0 mA (16 mA idle) and the passives were searched again, which gave 3.1 dBm there. The output match (series 165 fF DC block, shunt Lo = 144 pH to 50 ohm, Lc2 = 94 pH resonating the array) presents about 30 ohm. The interstage bench later showed that the swing which runs out is the driver's (see the cascade split below).

Each unit has a 3.2 kohm rppd ballast in its base feed. Two operating points of one unit at fast_hot (1.05 V, 85 C, bias line 0.818 V and 0.819 V, run by hand) show a 12 K rise at 1.0 mA, so about 11.4 kK/W, and 17.9 uA of current for the 1 mV step. Without heating the unit would move by about 15.4 uA (1/(VT/Ic + R_B/β + re) with re = 28 ohm), so the electro-thermal loop gain is about 0.14, well below 0.5. A 38 ohm rppd in series with each base and a 9.4 fF coupling capacitor make the interstage high-pass, which holds Rollett K above 1 near 20 GHz (doc/failures.md).

## Degeneration

Emitter degeneration sets the driver's input match. The real part of a degenerated stage's input is about ωT·Le, so Le1 = 18 pH with the base resistance of six emitters gives about 50 ohm, and Lb1 = 94 pH with the 320 fF DC block resonates the input capacitance. The output stage has only Le2 = 5 pH, because its stability comes from the base resistors and the high-pass interstage, and more degeneration cost gain at slow_hot.

## Driver and cascade split

The cascade formula 1/OP1dB = 1/OP1dB,2 + 1/(OP1dB,1·G2) is meant to hold OP1dB,1·G2/OP1dB,2 at 3 or more at slow_hot. G2 runs from the driver collector to the output collector, interstage included. By hand, with G2 near 8 dB at slow_hot, OP1dB,1 must be at least 3 · 4.3 mW / 6.3 = 2.0 mW, which six emitters at 1.0 mA give on a 67 ohm load line (6 × 0.335 mW at slow_cold).

The interstage as built does not present that load line. The interstage bench (bench/interstage.sp) drives the driver collector with a test current and reads G2 = 7.7 dB and 15.6 − j5.4 ohm at tt, 6.2 dB and 13.3 − j4.4 ohm at slow_hot. On 16 ohm the six emitters carry about 0.55 mW at 1 dB compression, so OP1dB,1·G2 is about 3.2 mW against an output stage that reaches 7 mW on its own (loadpull, 8.45 dBm at 25.6 ohm, tt). The amplifier therefore compresses in the driver, and the split is the reverse of the plan's. The rows still hold at every corner, with the least margin on op1db at slow_hot (3.1 dBm against 3 dBm). A search that forced at least 45 ohm at the driver collector brought G2 down to 1 dB and S21 at slow_hot to 9.3 dB, below the 10 dB row, because the unit coupling capacitors and base resistors that keep the interstage high-pass also set its impedance level. Moving the split back is the first task of the next pass (a larger driver with its input match re-tuned, or an interstage with a shunt inductor in place of the small coupling capacitors).

## Bias loop

Each stage mirrors 1.0 mA per reference unit from separate npn13G2 units with the same ballast as an array unit. The driver has one unit (iref1 = 1 mA, mirror 6:1). The output stage has two, QR1 on emit2 and QR2 on emit3, to be placed beside groups 2 and 3 (iref2 = 2 mA, mirror 16:2). The kit draws one 10% area factor per npn13G2 instance, so the second unit halves the weight of a single reference draw. A third unit would cost about 1.6 mW more at the pin. The driver's reference ballast RBR is 3.8 kohm, six times its 638 ohm RB, because that one resistor feeds all six emitters.

A 5 um sg13_lv_nmos source follower MH on vddl drives the bias line, with RP (17.6 kohm) to ground. It draws no gate current, so the mirror has no beta error. Each reference unit has its own 300 um diode-connected sg13_lv_nmos MD from the iref pin to its collector. MD runs at a lower current density than MH, so the reference collector sits 0.1 to 0.2 V above the bias line, near the array's collector-emitter voltage, and it follows MH's VGS over process and temperature. A fixed 500 ohm resistor left the output stage 5.3% above its ratio at fast_hot (doc/failures.md).

Each unit also brings a 5.4 pF cap_cmim CI on the iref node in series with an 89 ohm rppd RZ. The loop's gain and its capacitance both scale with the number of units, so the crossing stays between 0.13 and 0.4 GHz. RZ puts a zero below the crossing, which lifts the phase margin from about 63 degrees to about 100 degrees at fast_cold. Below about 1 MHz the opened loop gain is negative real (about -90 at fast_cold), because a reference unit that has warmed up carries less current as its collector voltage rises. The opened loop then has a slow right-half-plane pole, which the closed loop removes, and the margin is read at the unity crossing.

A power-down clamp holds the iref pin low while vddl is down. MPC (thick-oxide PMOS) and MNC form an inverter of vddl that is supplied from the iref pin, and its output turns on one thick-oxide NMOS MC per reference unit from the pin to ground. While vddl is down, MC sinks the whole reference and the pin rests at 0.9 to 1.15 V, below its settled value at every corner. As vddl rises, the clamp lets go and the pin charges into the loop from below, so the vcc current settles without a peak. The follower conducts in reverse into a low vddl and holds the bias line near vddl, so a resistive bleed from the pin to the bias line cannot do this job. With vddl up, MPC leaks less than 0.1 uA from the pin.

The figures below are from the schematic, at the five corners of the specification.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| iref1, iref2 pin (V) | 1.520, 1.541 | 1.645, 1.672 | 1.552, 1.597 | 1.471, 1.482 | 1.346, 1.365 | idle |
| iref1, iref2 pin while vddl is down (V) | 1.00, 1.04 | 1.07, 1.12 | 1.09, 1.15 | 0.91, 0.94 | 0.93, 0.98 | func |
| Output-stage current against 16:2 of the delivered reference | −0.47% | −1.69% | −1.26% | +0.87% | +1.70% | idle |
| Driver current against 6:1 | −0.09% | −1.06% | −0.09% | +0.95% | +1.97% | idle |
| Peak vcc current over settled, worst of both ramp orders | 1.001 | 1.001 | 1.000 | 1.000 | 1.001 | func |
| Least delivered reference over programmed | 100.02% | 100.02% | 100.02% | 100.03% | 100.03% | func |
| Phase margin, driver and output (degrees) | 105, 107 | 108, 110 | 107, 108 | 102, 100 | 99, 101 | loopgain |
| Unity-gain crossing, driver and output (MHz) | 274, 259 | 215, 188 | 164, 135 | 389, 399 | 301, 288 | loopgain |
| Worst overshoot after a 10% reference step | 3.6% | 1.9% | 0.7% | 6.9% | 4.8% | bias_step |

The worst overshoot is always that of a bias line, which also holds a slow thermal settling after the step. The reference collector currents overshoot by 0.23% at most. The output-stage current varies by 5.8% (sigma over mean, 16 mismatch samples at tt, `signoff sim signoff/comla.toml idle --corner tt --samples 16`) against 11.6% with one reference unit. The driver still varies by 10.5%. The bench references come from bench/reference.spice, a current source fed from a 2.0 V rail whose output falls away within about 0.1 V of the rail, 0.32 V above the highest settled pin (slow_cold). The delivered current is 0.02 to 0.07% above the programmed one because of the source's 1 Mohm output resistance.

The func bench ramps vcc first, then vddl and the references 8 ns apart, in both orders, so the pin reaches its resting value while vddl is down. It prints the peak vcc current before the tone over its settled value (power_up_surge, at most 2) and the delivered reference current (iref_delivered, at least 99%). The loopgain bench opens each stage's loop at the follower gate with a 0 V source that carries the AC drive (measure/loopgain.py), which keeps the operating point. The gate draws no current, so the voltage injection alone gives the loop gain.

To change the number of reference units in a stage, change the bus range [N..1] of RBR, QR, MD, CI, RZ and MC together (and the emitter list of QR in the output stage), then units_drv or units_out in bench/reference.spice, and the reference probes in bench/bias_step.sp, bench/driver_bias_step.sp, bench/idle.sp and bench/drive.sp. The second output unit costs 1.6 mW at the pin, and the higher pins 0.3 mW more, so PAE at slow_hot falls from 6.08% to 5.80% (drive, slow_hot), below the 6% row. The RF tuning must recover that margin.

## Budgets on the measured figures

| Budget | Plan | Schematic | Bench and corner |
|---|---|---|---|
| S21 at 60 GHz, tt | 18.3 dB | 16.6 dB | sparam, tt |
| S21 at 60 GHz, slow_hot | about 15 dB | 12.5 dB | sparam, slow_hot |
| Pout at 4 dBm linear drive, slow_cold | 4.5 dBm | 3.31 dBm | drive, slow_cold |
| Pout at 4 dBm linear drive, slow_hot | | 3.10 dBm | drive, slow_hot |
| Peak VCE at that drive, fast corners | 1.46 V | 1.45 V | drive, fast_cold |
| DC power, tt | 36.8 mW | 24.8 mW | idle, tt |
| PAE at the compression drive, tt | 5.8 to 7.6% | 8.3% | drive, tt |

The DC power is lower than planned because the array runs 16 mA instead of 23 mA and the driver 6 mA instead of 11 mA. The swing ratio of 2.0, not the 1.5 of the CMOS slides, is what allows the smaller array, and it moves PAE from the plan's principal risk to a margin of 1.5 points at slow_hot (7.5%). Pout at slow_cold falls 1.2 dB short of the plan's 4.5 dBm because the driver, not the array, sets the compression.

## Open points of the first cut

The items below are known and not yet mended. None of them misses a row on the schematic.

- The driver sets the compression, as the cascade split above describes, and op1db has 0.1 dB of margin at slow_hot.
- S21 peaks near 50 GHz (19.7 dB at tt) and is 16.6 dB at 60 GHz, so the response is centred low. The search of the passives weighted the 60 GHz gain at slow_hot and stability at fast_cold, not the shape of the band.
- Le2 is only 5 pH. The drawn emitter strap of the array will add inductance of the same order, so the output stage must be tuned again once it is drawn.
- The output-stage bias current varies by 10.8% (sigma over mean, 16 mismatch samples at tt), mostly from the single reference unit. A reference of several units would reduce it.
- At fast_hot the output-stage current is 4.5% above 16 times the reference, more than the 2% aimed at. The iref pin is at 1.22 V there (idle bench), so after the 500 ohm drop the reference collector sits near 0.72 V against 1.05 V on the array, an estimate from the pin voltage, and the reference runs cooler than the units it mirrors.

## Layout

Both stage cells are drawn by layout/core.py from the kit's PCells (library SG13_dev), one PCell at a time, with every device size and count in the table at the top of the script. `make layout` writes build/layout/comla_drv.gds and build/layout/comla_out.gds, `make layout-png` draws the pictures below, and `make layout-check` runs DRC, LVS and extraction through signoff/comla_core.toml. Each cell is flat apart from the PCell instances. Coordinates are in um, with the origin at the centre of the transistor row on the emitter line, x along the row and y towards the collector side.

### Output stage

The sixteen units stand in four groups of four, in one row with a group pitch of 30 um, around a centre block that holds CO, the reference unit QR (left of CO, its emitter on emit2) and a free slot right of CO for a second reference unit. Each unit is a column 7 um wide: the npn13G2 at the top, RS turned under it, RB beside RS from the CC node up to the bias line, and CC under RS. The collectors rise to a TopMetal1 bar per group along the top edge. The emitters rise to a TopMetal2 bar over the transistors, which reaches the top edge through a 4 um stub at the group centre. The CC top plates are joined by a TopMetal1 bar, whose 4 um stub runs to the bottom edge, and RG1 to RG3 sit between these bars under the CC row. The bias line (Metal2) runs under the row from the follower MH, and the iref line (Metal3) runs along the top from RD to MH and CI. CI, MH, CDL and RP are at the left end and CD at the right end. Both ends are aligned with the top edge and hang about 32 um below the row, so nothing is drawn above or below the row and its edges stay free for the bus straps. A Metal2 ground rail with substrate ties runs under the row from CI to CD, and the substrate is gnd.

![Output stage layout](layout_comla_out.png)

| Port | Layer | x | y |
|---|---|---|---|
| col1, col2, col3, col4 | TopMetal1 | −56, −26, 26, 56 | 6.59 (top edge) |
| emit1, emit2, emit3, emit4 | TopMetal2 | −56, −26, 26, 56 | 6.59 (top edge) |
| in1, in2, in3, in4 | TopMetal1 | −56, −26, 26, 56 | −22.28 (bottom edge) |
| col (top plate of CO) | TopMetal1 | 0 | 6.59 |
| out (bottom plate of CO, raised) | TopMetal2 | 0 | 6.59 |
| vddl, iref, vcc | TopMetal1 | on CDL, CI and CD | |
| gnd | Metal2 | ground rail | |

Each group's col and emit ports sit at the same point of the top edge, on TopMetal1 and TopMetal2, where the emitter stub crosses the collector bar. Their straps must part above the edge, since comla_coil models no coupling between them. The inner nets bias, cref and bref carry text labels, so the extracted netlist keeps their names for the benches (cref1, cref2, bref1 and bref2 with two reference units).

The bus between the groups and the roots is not drawn. It enters netlist/comla.spice as comla_coil instances. With the roots of col, emit and in at x = 0 on their edge, the ports imply a trunk from the root to a branch point at x = ±41 and a branch from there to each group, with the straps running along the edge. The figures below use L = 0.2 nH/mm · l · (ln(2l/(w + t)) + 0.5), 4 um wide straps, and Magic's sheet resistances of 18 mohm/sq (TopMetal1, 2 um thick) and 11 mohm/sq (TopMetal2, 3 um thick). A strap that stands off the edge adds its own stub.

| Bus | Layer | Trunk (41 um) | Branch (15 um) |
|---|---|---|---|
| col, in | TopMetal1 | 25.5 pH, 0.18 ohm | 6.3 pH, 0.07 ohm |
| emit | TopMetal2 | 24.3 pH, 0.11 ohm | 5.9 pH, 0.04 ohm |

A trunk carries at most 8 mA of DC, and the kit's DC limits are 15 mA/um on TopMetal1 and 16 mA/um on TopMetal2, so the strap width is set by inductance and loss, not by current. Inside each unit the collector runs through twelve cuts on each of Via1 to Via4 (0.4 mA each) and two TopVia1 (1.4 mA each), and the emitter through twelve cuts on each of Via2 to Via4, two TopVia1 and one TopVia2 (10 mA). A unit carries 1.0 mA idle and about 1.3 mA on average at compression.

Magic extracts no inductance, so the straps inside the cell are missing from the extracted netlist. Each emitter stub runs 6.6 um on TopMetal2 from the emitters to the top edge (about 1.5 pH), which is large against the 5 pH of Le2, so add 6.6 um to each emitter branch. Each input stub runs 5.7 um on TopMetal1 from the CC bar to the bottom edge (about 1.3 pH). Along the group bars the inner units see about 0.5 pH and the outer units about 3.9 pH (emitter) and 3.7 pH (collector).

### Driver stage

The driver row has seven slots at a 7 um pitch: six emitters and QR in the middle. The collectors rise to a TopMetal1 bar that runs on to RF and CS at the right, and the emitters to a TopMetal2 bar with its stub at the centre. The base strips drop to a Metal2 base bar, which RB feeds from the bias line and CIN from the input. CIN hangs under the row with its 4 um TopMetal1 stub to the bottom edge. The bias section is the same as in the output stage. The emitters are drawn by the same unit function as the output units, so that each can take its own CC and ballast later.

![Driver stage layout](layout_comla_drv.png)

| Port | Layer | x | y |
|---|---|---|---|
| col | TopMetal1 | 0 | 6.59 (top edge) |
| emit | TopMetal2 | 0 | 6.59 (top edge) |
| in | TopMetal1 | 0 | −29.06 (bottom edge) |
| vddl, iref, vcc | TopMetal1 | on CDL, CI and CD | |
| gnd | Metal2 | ground rail | |

### Verification

| Check | comla_drv | comla_out |
|---|---|---|
| Size | 186.5 × 61.2 um | 269.6 × 61.2 um |
| DRC, kit's KLayout decks | 0 violations | 0 violations |
| LVS | 18 devices, 7 ports match | 76 devices, 18 ports match |
| Wiring capacitance (pex) | 95.3 fF | 270.6 fF |

`make layout-check` runs `signoff run signoff/comla_core.toml --only drc,lvs,pex` in about 7 s (DRC about 6 s for both cells, LVS and extraction about 1 s), and `signoff extract signoff/comla_core.toml CELL` takes about 1.2 s. Drawing both cells takes about 2 s. Antenna and density rules are not run. The two rows of the core configuration (the driver bias step and the output load-pull) need benches that are not written yet.

The planted layout fault (tests/faults/reference_emitter_open.patch) drops the TopMetal2 join between the emit2 bar and QR, which leaves the reference emitter open. LVS of comla_out catches it, because port emit2 lacks one npn13g2 emitter (`signoff run signoff/comla_core.toml --only faults`, about 5 s).

### Extracted figures

The sparam bench was run on the extracted cells through a copy of signoff/comla.toml with a layout key, which is not committed. The bus coils kept their floor-plan values, and the port wire loads of netlist/comla.spice stayed in, so those are counted twice. A hand run of the same deck without the wire loads gives the last two columns.

| Corner | S21 schematic | S21 extracted | S11 schematic | S11 extracted | S21, S11 without wire loads |
|---|---|---|---|---|---|
| tt | 13.66 dB | 10.41 dB | −10.79 dB | −8.38 dB | 11.55 dB, −9.93 dB |
| slow_hot | 10.01 dB | 7.08 dB | −10.72 dB | −7.93 dB | 8.22 dB, −9.48 dB |

On the extracted layout the s21 and s11 rows miss at slow_hot, so the passives must be searched again with the extracted cells. Rollett K stays above 2.7. At tt the output stage's wiring costs 2.5 dB of S21 and the driver's 0.7 dB and most of the S11 loss (runs with each cell's wiring capacitors removed). The largest loads are the group inputs (3.5 to 5.7 fF each to ground, mostly the fringe of the TopMetal1 bars and of RG2's reach across the centre), the CC nodes (1.9 fF) and bases (1.5 fF) of each unit, the driver collector (12 fF) and the driver base (9.5 fF, of which about 3.5 fF is CIN's bottom plate and 3.5 fF the base bar).

### Changing device values

When the schematic values change, edit only the table at the top of layout/core.py. Every position follows from the PCell shapes. A trial with every size changed (CC 3.5 um, RB and RBR 8 um, RS 12 × 1.5 um, RG 1 um, CO 12 um, RD 2.5 um, RP 40 um, CI 50 um, MH 30 um in six fingers, CIN 16 um, RF 4 um, CS 6 um and eight driver emitters) stayed clean in DRC and matched a netlist with the same values in LVS. The floor plan has these limits:

- The output stage takes one or two reference units. The second sits right of CO with its emitter on emit3, and the labels become cref1, cref2, bref1 and bref2. This was checked in LVS against a netlist with QR1 and QR2, each with its own RBR and RD. A bleed rppd from iref to the bias line is not drawn yet. There is room for it below the follower in the left column (about 13 um of height) or under the centre of the row. The driver takes one reference unit.
- CC fits up to about 4 um, because the RG pads need 4.9 um between neighbouring input bars at the 30 um group pitch. RB fits beside RS up to the RS width, CO fits between the reference slots and above RG2 up to about 12 um, and RD grows towards CO up to about 2.5 um.
- The number of groups must stay even. UNIT_PITCH, GROUP_PITCH and REFERENCE_X set the floor plan, and the port positions and strap lengths above change with them.
- When the driver emitters get their own CC and ballast, the driver row is drawn like an output group, and the base bar and CIN change with the schematic.

CO is drawn as the schematic connects it, with col on its top plate and out on its bottom plate, whose 2.5 fF to ground then loads out. CIN has its bottom plate on the driver base. With its terminals exchanged in the schematic, that plate would load the input side instead, where the match can absorb it.
