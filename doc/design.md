# Comla design notes

Comla is sized by the load-line method of "Power Amplifier Design Methodology" (mmWave class-A PA Design Algorithm), run in its order: bias, collector swing, emitter count from OP1dB = V1·Ipp/4, degeneration, and the cascade split. Every figure here is from a schematic run, either `signoff sim signoff/comla.toml BENCH --corner CORNER` or the whole `signoff run signoff/comla.toml`, with the bench and corner named.

## Device figures

The device bench (bench/device.sp with measure/device.py, `make device`) takes one npn13G2 emitter (Nx = 1). It sweeps the base at VCE = vdd for fT, then drives the emitter on a 400 ohm load line through a choke at 60 GHz, at rising amplitude from a 5 ohm source, until the fundamental compresses by 1 dB.

| Figure | tt | slow_cold | slow_hot |
|---|---|---|---|
| Peak-fT current per emitter | 2.60 mA | 2.43 mA | 2.29 mA |
| Peak fT | 347 GHz | 302 GHz | 258 GHz |
| fT at 1.0 mA | 303 GHz | 270 GHz | 228 GHz |
| Knee (lowest VCE at 1 dB compression) | 0.43 V | 0.44 V | 0.45 V |
| V1 at 1 dB compression | 0.58 V | 0.52 V | 0.51 V |
| Ipp per emitter at 1 dB compression | 2.76 mA | 2.50 mA | 2.47 mA |
| Mean current at 1 dB compression (1.0 mA idle) | 1.33 mA | 1.25 mA | 1.27 mA |
| Swing ratio Ipp/Idc at 1 dB compression | 2.07 | 2.00 | 1.93 |
| OP1dB per emitter into 400 ohm | −3.8 dBm | −4.7 dBm | −4.9 dBm |

On 400 ohm the swing runs out first. On a lower load line the current runs out first, at a lower power, so the cascade split below uses the whole curve. The same bench gives it with `signoff sim signoff/comla.toml device --corner slow_hot --at rload=R`.

| Load line, slow_hot | 100 ohm | 150 ohm | 250 ohm | 300 ohm | 400 ohm |
|---|---|---|---|---|---|
| OP1dB per emitter | −6.56 dBm | −5.73 dBm | −5.02 dBm | −4.88 dBm | −4.87 dBm |
| Ipp at 1 dB compression | 4.02 mA | 3.61 mA | 3.03 mA | 2.82 mA | 2.47 mA |
| V1 at 1 dB compression | 0.21 V | 0.28 V | 0.40 V | 0.44 V | 0.51 V |

## Bias

The peak-fT current is 2.6 mA per emitter, far above the 1.0 mA that the plan assumed. Biasing there would put the top of the swing near 5 mA, outside the model's 3 mA range, and 132 ohm of emitter and collector resistance per emitter would raise the knee to about 0.75 V, which leaves almost no swing under a 0.95 V supply. The fT curve is flat, so the emitters are biased at 1.0 mA instead, where fT is 303 GHz (87% of the peak). This is the first change from the CMOS design, where the bias sits at the peak-fT density itself. The peak current at compression is then 2.7 mA, inside the model's range.

## Collector swing

V1 is the supply less the DC drop of the collector and emitter coils less the knee. At slow_cold that is 0.95 V − 2 mV − 0.44 V = 0.51 V. The swing is centred on the supply, so the collector peaks at vdd + V1. At the compression drive the drive bench measures a peak of 1.46 V at fast_cold and fast_hot, under the 1.6 V breakdown with 0.14 V to spare.

## Output stage

The output collector must give OP1dB,2 = 4.3 mW at slow_cold, which leaves margin for the cascade and the output match on the 3 dBm row. OP1dB = V1·Ipp/4 with V1 = 0.51 V needs Ipp = 34 mA, which the device bench's 2.50 mA per emitter turns into 14 emitters. The first drive runs showed that 14 units compress early at slow_hot (doc/failures.md), so the array has 16 units at 1.0 mA (16 mA idle) in four groups of four.

Each unit has a 3.12 kohm rppd ballast in its base feed, a 12 ohm rppd in series with its base and an 8.0 fF cap_cmim coupling capacitor. The coupling capacitors are the series arm of the interstage, so they stay small (see the cascade split below). The series resistor is 20 um wide, which adds about 1.7 fF to the substrate at each end. The thermal bench (bench/thermal.sp) adds a small power into the thermal node of one unit at its 1.0 mA bias and reads the collector current that the loop returns. At fast_hot the unit runs 11.9 K above ambient and its electro-thermal loop gain is 0.14, well below 0.5.

The output match is a 175 fF series DC block (CO) into a 100 pH shunt coil Lo at the 50 ohm port, with the 116 pH collector feed Lc2 resonating the collectors. The interstage bench drives the four group collectors together with the output stage biased off, so it sees the collector bus, the feed and the match into 50 ohm. It reads 24.4 + j8.9 ohm at slow_hot (27.7 ohm in parallel form, 443 ohm per emitter) and 1.10 dB of loss from the collectors to the load, of which the shunt coil Lo takes about 0.3 dB.

The emitter coil Le2 is 1 pH, the via stack at the root of the emitter bus. The bus itself degenerates the stage, as the next section describes.

## Array bus and group modes

The four groups sit in a row. The base, collector and emitter buses of netlist/comla.spice run from their roots at the centre of the row through a 16 pH trunk to a branch point and a 6 pH branch to each group, a floor-plan estimate. The parameter tree_scale scales every segment, so that you can check a drawn length early, for example with `signoff sim signoff/comla.toml sparam --corner slow_hot --at tree_scale=1.5`. The emitter bus alone puts about 9.5 pH in series with the emitters of the whole array.

| Tree scale, slow_hot | 0.6 | 1.0 | 1.5 |
|---|---|---|---|
| S21 at 60 GHz (sparam) | 15.2 dB | 14.2 dB | 13.1 dB |
| Pout at the 4 dBm-linear drive (drive) | 3.49 dBm | 3.48 dBm | 3.43 dBm |

A mode in which the groups swing against each other leaves the bus roots still, so the ports and Rollett K cannot see it. Three 50 ohm rppd resistors (RG1 to RG3, 4 um wide, 0.5 um long) join neighbouring group inputs. They carry no DC and, with the groups driven alike, no signal. A search of the linear model over RG put the largest odd-mode impedance at its lowest near 50 to 75 ohm. At 50 ohm the base modes peak at about 50 ohm near 290 GHz and the collector modes at about 190 ohm near 240 GHz, against 240 ohm and 400 ohm with the inputs left unjoined.

The group_modes bench (bench/group_modes.sp) shows these modes in two ways, once with each coil loss form (see stability below), and keeps the worse result.

- It drives the group inputs, and then the group collectors, with +1 A and −1 A in three patterns (outer groups against inner groups, left pair against right pair, alternate groups) from 1 to 450 GHz. The pattern impedance is the weighted sum of the four group voltages over 4. Its real part must be positive at every frequency, because a group-difference mode that returns power at some frequency is a negative resistance. The least real part lies at 1 GHz, where the bus coils join the groups through their metal resistance.
- It kicks the input of group 1 with 10 mA for 1 ps and follows the spread of the four group voltages about their mean, at the inputs and at the collectors, each from its value before the kick. The spread 350 ps after the kick over the spread just after it must stay below 0.01, which is 40 dB of decay. A group-difference oscillation at any frequency in the sweep would hold it near 1.

| group_modes, schematic | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Least real part, inputs | 0.041 ohm | 0.041 ohm | 0.041 ohm | 0.041 ohm | 0.041 ohm |
| Least real part, collectors | 0.041 ohm | 0.041 ohm | 0.041 ohm | 0.041 ohm | 0.041 ohm |
| Kick decay, inputs | 3.5e-6 | 3.5e-6 | 3.5e-6 | 3.4e-6 | 3.5e-6 |
| Kick decay, collectors | 1.0e-6 | 4.2e-7 | 9.2e-7 | 2.6e-6 | 8.3e-6 |

## Input match and degeneration

The driver's input match is a shunt coil Lp1 of 151 pH at the input port, a 10 pH strap Lb1 to the driver cell, one 102 fF cap_cmim per emitter as the DC block, and the emitter coil Le1 = 25 pH. The real part of a degenerated stage's input is about ωT·Le, so Le1 sets the input level and also linearises the driver. Lp1 carries no DC, since each emitter has its own DC block, and it gives the input port a DC path to ground. At 1 GHz both ports reflect almost fully through Lp1 and Lo, so |Δ| reaches its largest value there (0.985), bounded by the loss of those coils.

## Driver emitters

The six driver emitters each have their own base. Each is fed from the bias line through its own 3.12 kohm rppd, the value of the reference unit's ballast, so the mirror is exactly 1:6, and each takes the RF through its own cap_cmim. The idle bench reads 6.00 mA in the driver at tt. At fast_hot the thermal bench reads an electro-thermal loop gain of 0.14 for one driver emitter, the same as for an output unit.

## Driver, interstage and cascade split

The cascade formula 1/OP1dB = 1/OP1dB,2 + 1/(OP1dB,1·G2) is held to OP1dB,1·G2/OP1dB,2 of at least 2 at slow_hot, where gain is lowest, so that the output array and not the driver sets the compression. G2 runs from the driver collector to the output collector. Each stage of n emitters on a load of parallel resistance Rp compresses at n times the emitter figure of the device curve above on n·Rp. Both stages then do best near 330 to 400 ohm per emitter, that is about 60 ohm at the driver collector and 25 ohm at the output collectors. With both there, the ratio is 6/16 of G2, so G2 must reach 7.3 dB.

The interstage is a high-pass L section. The driver collector feed Lc1 = 44 pH is its shunt arm and resonates the driver's output capacitance, a 3 pH strap Ls1 joins the driver collector to the root of the base bus, and the unit coupling capacitors (8.0 fF each, 128 fF in all) are its series arm. The section raises the array input of a few ohms to about 50 ohm at the driver collector and holds the gain down below the band, which keeps K above 1 near 20 GHz without the collector shunt resistor and shunt capacitor of the first cut. Both have left comla_drv. Larger coupling capacitors lowered the driver load towards the 16 ohm of the first cut.

The interstage bench (bench/interstage.sp) measures each load with the stage that it loads biased off, so that the test current sees only the network and not the driver's or the array's own output conductance, which the first version of the bench included. It prints the loads, G2 and the ratio.

| interstage, schematic | tt | slow_hot |
|---|---|---|
| Driver load | 58.4 + j13.8 ohm | 51.2 − j3.4 ohm |
| Output collector load | 23.5 + j9.1 ohm | 24.4 + j8.9 ohm |
| G2, driver collector to load | 7.35 dB | 6.05 dB |
| G2, driver collector to output collector | 8.28 dB | 7.15 dB |
| OP1dB,1 (driver) | 1.95 mW | 1.95 mW |
| OP1dB,2 (output stage) | 5.21 mW | 4.70 mW |
| OP1dB,1·G2/OP1dB,2 | 2.52 | 2.15 |

The figures at tt use the slow_hot emitter curve, so only the slow_hot ratio is a row (cascade_split). The drive bench agrees with the split. At slow_hot, at the 4 dBm-linear drive, the gain from the driver input to the driver collector falls by 0.18 dB and the gain from the driver collector to the load by 0.29 dB (a hand run of the whole amplifier over 8 ns).

## Band and gain

The passives were searched on a linear model of the amplifier built from the small-signal admittances of one npn13G2 at 1.0 mA at each corner, with the kit's capacitor and rppd values and rppd's substrate capacitance, and then confirmed with the S-parameter and drive benches. The search held S11, K and |Δ| at all five corners with both coil loss forms, S21 at slow_hot, the ratio and the output load, and the tree scales 0.6 and 1.5. The model agrees with ngspice within 0.2 dB in S21.

| sparam, schematic | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| S21 at 60 GHz | 17.5 dB | 15.7 dB | 14.2 dB | 19.8 dB | 18.6 dB |
| Peak of S21 | 18.3 dB at 56 GHz | 17.4 dB at 54 GHz | 15.8 dB at 54 GHz | 19.9 dB at 59 GHz | 18.7 dB at 59 GHz |
| Worst S11, 57 to 64 GHz | −13.1 dB | −16.8 dB | −17.8 dB | −9.9 dB | −10.3 dB |
| Least K, 1 to 150 GHz | 2.10 | 2.15 | 2.66 | 1.89 | 2.12 |
| Largest \|Δ\|, 1 to 150 GHz | 0.985 | 0.985 | 0.985 | 0.985 | 0.985 |

## Coil loss and stability

comla_coil puts the loss that brings its Q to 15 at 60 GHz in parallel, so Q falls above 60 GHz and the model damps the top of the sweep more than a metal strap would. A bench that sets coil_series_loss = 1 after its includes gets the loss in series instead, where Q rises with frequency. A coil of 100 L bypasses the extra series resistor at DC, so the DC drop stays that of the metal. The series form is more lossy than a strap below a few GHz, so neither form alone is a safe bound, and stability is judged on both. The sparam_series bench repeats the S-parameter run with the series form (rows rollett_k_series and rollett_delta_series), and the group_modes bench runs both forms.

| sparam_series, schematic | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Least K, 1 to 150 GHz | 2.26 | 2.42 | 2.96 | 1.94 | 2.16 |
| Largest \|Δ\|, 1 to 150 GHz | 0.777 | 0.777 | 0.777 | 0.777 | 0.777 |

## Drive

| drive, schematic | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Pout at the 4 dBm-linear drive | 3.72 dBm | 3.63 dBm | 3.48 dBm | 3.82 dBm | 3.79 dBm |
| Peak VCE of any HBT at that drive | 1.41 V | 1.37 V | 1.36 V | 1.46 V | 1.46 V |
| PAE at that drive | 8.7% | 9.0% | 8.6% | 8.4% | 8.2% |
| DC power at that drive | 26.4 mW | 24.7 mW | 24.9 mW | 28.3 mW | 28.6 mW |
| Pout at the 6 dBm-linear drive | 5.57 dBm | 5.42 dBm | 5.19 dBm | 5.72 dBm | 5.66 dBm |

At slow_hot the output falls 0.52 dB short of the linear 4 dBm, 0.02 dB more than the 3.5 dBm aimed at. The array then delivers about 3.1 mW at its collectors, 75% of the class-A limit V1·Idc/2 = 4.1 mW, and its compression there hardly moves with its load. In hand runs of the whole amplifier over 8 ns at slow_hot, eight candidate sets of passives with output loads from 20 to 36 ohm gave 3.41 to 3.51 dBm, and the 15 ns drive bench reads 0.07 dB less than such a run, as the emitters heat under drive.

## Overdrive and maximum ratings

`make overdrive` runs bench/overdrive.sp at tt and fast_cold. It steps the available input power in 1 dB steps from that corner's 4 dBm-linear drive to 6 dB above it and prints Pout, gain and PAE (measure/drive.py) and the peak VCE of the driver, the output array and both reference units over the last 2 ns of each 15 ns run.

| Step above the compression drive | 0 dB | 1 dB | 2 dB | 3 dB | 4 dB | 5 dB | 6 dB |
|---|---|---|---|---|---|---|---|
| tt, available input power | −13.5 dBm | −12.5 dBm | −11.5 dBm | −10.5 dBm | −9.5 dBm | −8.5 dBm | −7.5 dBm |
| tt, Pout | 3.72 dBm | 4.65 dBm | 5.57 dBm | 6.45 dBm | 7.22 dBm | 7.84 dBm | 8.35 dBm |
| tt, peak VCE of the output array | 1.41 V | 1.46 V | 1.52 V | 1.58 V | 1.64 V | 1.69 V | 1.74 V |
| tt, peak VCE of the driver | 1.24 V | 1.27 V | 1.31 V | 1.34 V | 1.38 V | 1.43 V | 1.47 V |
| fast_cold, available input power | −15.8 dBm | −14.8 dBm | −13.8 dBm | −12.8 dBm | −11.8 dBm | −10.8 dBm | −9.8 dBm |
| fast_cold, Pout | 3.82 dBm | 4.78 dBm | 5.72 dBm | 6.65 dBm | 7.54 dBm | 8.30 dBm | 8.91 dBm |
| fast_cold, peak VCE of the output array | 1.46 V | 1.51 V | 1.57 V | 1.63 V | 1.70 V | 1.77 V | 1.83 V |
| fast_cold, peak VCE of the driver | 1.30 V | 1.33 V | 1.37 V | 1.41 V | 1.45 V | 1.50 V | 1.56 V |

The reference units stay between 0.90 V and 0.96 V. The output array reaches 1.6 V first, at about 3.4 dB above the compression drive at tt (−10.1 dBm available) and 2.6 dB above it at fast_cold (−13.3 dBm), interpolated between steps. The largest step that kept every HBT at or under 1.6 V was −10.5 dBm at tt and −13.8 dBm at fast_cold. The absolute maximum input power of the datasheet is therefore −13.8 dBm available from 50 ohm, the fast_cold figure. The rating was measured at tt and fast_cold only, and fast_hot, with the same supply and slightly less gain, was not run.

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
| S21 at 60 GHz, tt | 18.3 dB | 17.5 dB | sparam, tt |
| S21 at 60 GHz, slow_hot | about 15 dB | 14.2 dB | sparam, slow_hot |
| Pout at 4 dBm linear drive, slow_cold | 4.5 dBm | 3.63 dBm | drive, slow_cold |
| Pout at 4 dBm linear drive, slow_hot | | 3.48 dBm | drive, slow_hot |
| Peak VCE at that drive, fast corners | 1.46 V | 1.46 V | drive, fast_cold |
| DC power, tt | 36.8 mW | 24.9 mW | idle, tt |
| PAE at the compression drive, tt | 5.8 to 7.6% | 8.7% | drive, tt |
| PAE at the compression drive, worst corner | | 8.2% | drive, fast_hot |

The DC power is lower than planned because the array runs 16 mA instead of 23 mA and the driver 6 mA instead of 11 mA. The swing ratio of 2.0, not the 1.5 of the CMOS slides, is what allows the smaller array.

## Open points

The items below are known and not yet mended.

- Pout at the 4 dBm-linear drive is 3.48 dBm at slow_hot, 0.48 dB above the 3 dBm row and 0.02 dB under the 3.5 dBm aimed at for the layout. The array, not the split, limits it (see Drive above).
- The bus segments are floor-plan estimates. The drawn lengths replace them, and the tree scale table above shows how far the gain and the compression move.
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

- The func bench at tt shows the supply power rising to about 140 mW for 4 ns when the bias wakes after the standing bias, against 26 mW settled, the surge that the bias plan addresses with a path that closes the loop without vddl.
