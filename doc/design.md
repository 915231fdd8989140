# Comla design notes

Comla is sized by the load-line method of "Power Amplifier Design Methodology" (mmWave class-A PA Design Algorithm), run in its order: bias, collector swing, emitter count from OP1dB = V1·Ipp/4, degeneration, and the cascade split. Every figure here names the run that made it (`signoff sim signoff/comla.toml BENCH --corner CORNER`, or the whole `signoff run`) and says whether it comes from the schematic or from the extracted layout. Since both cells are drawn, signoff/comla.toml simulates the extracted cells in every bench, so the newer figures are extracted and the older ones, kept where no extracted run replaces them, are marked schematic.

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

V1 is the supply less the DC drop of the collector and emitter coils less the knee. At slow_cold that is 0.95 V − 2 mV − 0.44 V = 0.51 V. The swing is centred on the supply, so the collector peaks at vdd + V1. At the compression drive the drive bench measures a peak of 1.52 V at fast_cold and fast_hot, under the 1.6 V breakdown with 0.08 V to spare (drive, CI run of 2026-12-24, extracted).

## Output stage

The output collector must give OP1dB,2 = 4.3 mW at slow_cold, which leaves margin for the cascade and the output match on the 3 dBm row. OP1dB = V1·Ipp/4 with V1 = 0.51 V needs Ipp = 34 mA, which the device bench's 2.50 mA per emitter turns into 14 emitters. The first drive runs showed that 14 units compress early at slow_hot (doc/failures.md), so the array has 16 units at 1.0 mA (16 mA idle) in four groups of four.

Each unit has a 3.12 kohm rppd ballast in its base feed, a 12 ohm rppd in series with its base and an 8.0 fF cap_cmim coupling capacitor. The coupling capacitors are the series arm of the interstage, so they stay small (see the cascade split below). The series resistor is 20 um wide, which adds about 1.7 fF to the substrate at each end. The thermal bench (bench/thermal.sp) adds a small power into the thermal node of one unit at its 1.0 mA bias and reads the collector current that the loop returns. At fast_hot the unit runs 11.9 K above ambient and its electro-thermal loop gain is 0.14, well below 0.5 (thermal, fast_hot, extracted).

The output match is a 175 fF series DC block (CO) into a 137.8 pH shunt coil Lo at the 50 ohm port, with the 124.8 pH collector feed Lc2 resonating the collectors. The interstage bench drives the four group collectors together with the output stage biased off, so it sees the collector bus, the feed and the match into 50 ohm. It reads 37.4 − j3.0 ohm at slow_hot (37.7 ohm in parallel form, 603 ohm per emitter) and 1.12 dB of loss from the collectors to the load (interstage, slow_hot, extracted, CI run of 2026-12-24).

The emitter coil Le2 is 1 pH, the via stack at the root of the emitter bus. The bus itself degenerates the stage, as the next section describes.

## Array bus and group modes

The four groups sit in a row. The base, collector and emitter buses of netlist/comla.spice run from their roots at the centre of the row through a trunk to a branch point between two groups and a branch to each group, with the lengths of the drawn floor plan (see Bus straps under Layout). The emitter bus puts about 12 pH in series with the emitters of the whole array, which degenerates the stage, so Le2 stays at 1 pH.

A mode in which the groups swing against each other leaves the bus roots still, so the ports and Rollett K cannot see it. Three 50 ohm rppd resistors (RG1 to RG3, 4 um wide, 0.5 um long) join neighbouring group inputs. They carry no DC and, with the groups driven alike, no signal. A search of the linear model over RG put the largest odd-mode impedance at its lowest near 50 to 75 ohm. At 50 ohm the base modes peak at about 50 ohm near 290 GHz and the collector modes at about 190 ohm near 240 GHz, against 240 ohm and 400 ohm with the inputs left unjoined.

The group_modes bench (bench/group_modes.sp) shows these modes in two ways, once with each coil loss form (see stability below), and keeps the worse result.

- It drives the group inputs, and then the group collectors, with +1 A and −1 A in three patterns (outer groups against inner groups, left pair against right pair, alternate groups) from 1 to 450 GHz. The pattern impedance is the weighted sum of the four group voltages over 4. Its real part must be positive at every frequency, because a group-difference mode that returns power at some frequency is a negative resistance. The least real part lies at 1 GHz, where the bus coils join the groups through their metal resistance.
- It kicks the input of group 1 with 10 mA for 1 ps and follows the spread of the four group voltages about their mean, at the inputs and at the collectors, each from its value before the kick. The spread 350 ps after the kick over the spread just after it must stay below 0.01, which is 40 dB of decay. A group-difference oscillation at any frequency in the sweep would hold it near 1.

| group_modes, extracted | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Least real part, inputs | 0.082 ohm | 0.082 ohm | 0.082 ohm | 0.082 ohm | 0.082 ohm |
| Least real part, collectors | 0.063 ohm | 0.063 ohm | 0.063 ohm | 0.063 ohm | 0.063 ohm |
| Kick decay, inputs | 3.3e-6 | 3.3e-6 | 3.3e-6 | 3.2e-6 | 3.2e-6 |
| Kick decay, collectors | 1.1e-6 | 1.5e-7 | 2.1e-6 | 8.9e-6 | 7.7e-6 |

The table is from the CI run of 2026-12-24, which runs the bench at every corner on the extracted cells. On the schematic with the floor-plan bus, the least real parts were 0.041 ohm and the kick decays at most 8.3e-6 at every corner.

## Input match and degeneration

The driver's input match is a shunt coil Lp1 of 103.7 pH at the input port, an 11.1 pH strap Lb1 to the driver cell, one 102 fF cap_cmim per emitter as the DC block, and the emitter coil Le1 = 23.5 pH. The real part of a degenerated stage's input is about ωT·Le, so Le1 sets the input level and also linearises the driver. Lp1 carries no DC, since each emitter has its own DC block, and it gives the input port a DC path to ground. At 1 GHz both ports reflect almost fully through Lp1 and Lo, so |Δ| reaches its largest value there (0.986, sparam, every corner, extracted, CI run of 2026-12-24), bounded by the loss of those coils.

## Driver emitters

The six driver emitters each have their own base. Each is fed from the bias line through its own 3.12 kohm rppd, the value of the reference unit's ballast, so the mirror is exactly 1:6, and each takes the RF through its own cap_cmim. The idle bench reads 6.00 mA in the driver at tt. At fast_hot the thermal bench reads an electro-thermal loop gain of 0.14 for one driver emitter, the same as for an output unit (thermal, fast_hot, extracted).

## Driver, interstage and cascade split

The cascade formula 1/OP1dB = 1/OP1dB,2 + 1/(OP1dB,1·G2) is held to OP1dB,1·G2/OP1dB,2 of at least 2 at slow_hot, where gain is lowest, so that the output array and not the driver sets the compression. G2 runs from the driver collector to the output collector. Each stage of n emitters on a load of parallel resistance Rp compresses at n times the emitter figure of the device curve above on n·Rp. Both stages then do best near 330 to 400 ohm per emitter, that is about 60 ohm at the driver collector and 25 ohm at the output collectors. With both there, the ratio is 6/16 of G2, so G2 must reach 7.3 dB.

The interstage is a high-pass L section. The driver collector feed Lc1 = 35.6 pH is its shunt arm and resonates the driver's output capacitance, a 3.1 pH strap Ls1 joins the driver collector to the root of the base bus, and the unit coupling capacitors (8.0 fF each, 128 fF in all) are its series arm. The section raises the array input of a few ohms to about 50 ohm at the driver collector and holds the gain down below the band, which keeps K above 1 near 20 GHz without the collector shunt resistor and shunt capacitor of the first cut. Both have left comla_drv. Larger coupling capacitors lowered the driver load towards the 16 ohm of the first cut.

The interstage bench (bench/interstage.sp) measures each load with the stage that it loads biased off, so that the test current sees only the network and not the driver's or the array's own output conductance, which the first version of the bench included. It prints the loads, G2 and the ratio.

| interstage, slow_hot | schematic | extracted |
|---|---|---|
| Driver load | 51.2 − j3.4 ohm | 45.1 + j2.7 ohm |
| Output collector load | 24.4 + j8.9 ohm | 37.4 − j3.0 ohm |
| G2, driver collector to load | 6.05 dB | 5.04 dB |
| G2, driver collector to output collector | 7.15 dB | 6.16 dB |
| OP1dB,1 (driver) | 1.95 mW | 1.91 mW |
| OP1dB,2 (output stage) | 4.70 mW | 3.42 mW |
| OP1dB,1·G2/OP1dB,2 | 2.15 | 2.31 |

The schematic column is the tuning before the cells were drawn. The extracted column is from the CI run of 2026-12-24, with the snubbers and the supply model. The tuning on the extracted cells gives the array a higher load, 603 ohm per emitter, which costs OP1dB,2 but gains S21 and the ratio (interstage, slow_hot). The figures at tt use the slow_hot emitter curve, so only the slow_hot ratio is a row (cascade_split). The drive bench agrees with the split. At slow_hot, at the 4 dBm-linear drive, the gain from the driver input to the driver collector falls by 0.18 dB and the gain from the driver collector to the load by 0.29 dB (a hand run of the whole amplifier over 8 ns).

## Band and gain

The passives were searched on a linear model of the amplifier built from the small-signal admittances of one npn13G2 at 1.0 mA at each corner, with the kit's capacitor and rppd values and rppd's substrate capacitance, and then confirmed with the S-parameter and drive benches. The search held S11, K and |Δ| at all five corners with both coil loss forms, S21 at slow_hot, the ratio and the output load. Once the cells were drawn, the input, interstage and output coils (Lp1, Lb1, Le1, Lc1, Ls1, Lc2 and Lo) were tuned again on the extracted cells, and the cells' own values were left as drawn.

| sparam, extracted | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| S21 at 60 GHz | 15.66 dB | 14.15 dB | 12.80 dB | 17.51 dB | 16.36 dB |
| Peak of S21 | 15.97 dB at 58 GHz | 15.11 dB at 56 GHz | 13.66 dB at 56 GHz | 17.51 dB at 60 GHz | 16.36 dB at 60 GHz |
| Worst S11, 57 to 64 GHz | −16.1 dB | −20.1 dB | −19.1 dB | −11.7 dB | −12.4 dB |
| Least K, 1 to 150 GHz | 2.91 | 3.02 | 3.69 | 2.57 | 2.92 |
| Largest \|Δ\|, 1 to 150 GHz | 0.986 | 0.986 | 0.986 | 0.986 | 0.986 |

The table is from the CI run of 2026-12-24 on the extracted cells with the snubbers and the supply model. The coils were tuned before both were added, and with them S21 at 60 GHz fell by 0.3 to 0.7 dB at every corner (16.12, 14.46, 13.11, 18.19 and 17.05 dB in the CI run of 2026-12-22). The coils were not tuned again, since every row holds.

## Coil loss and stability

comla_coil puts the loss that brings its Q to 15 at 60 GHz in parallel, so Q falls above 60 GHz and the model damps the top of the sweep more than a metal strap would. A bench that sets coil_series_loss = 1 after its includes gets the loss in series instead, where Q rises with frequency. A coil of 100 L bypasses the extra series resistor at DC, so the DC drop stays that of the metal. The series form is more lossy than a strap below a few GHz, so neither form alone is a safe bound, and stability is judged on both. The sparam_series bench repeats the S-parameter run with the series form (rows rollett_k_series and rollett_delta_series), and the group_modes bench runs both forms.

| sparam_series, extracted | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Least K, 1 to 150 GHz | 2.93 | 3.15 | 3.82 | 2.49 | 2.83 |
| Largest \|Δ\|, 1 to 150 GHz | 0.784 | 0.784 | 0.784 | 0.784 | 0.784 |

The table is from the CI run of 2026-12-24. At slow_cold the operating points of sparam_series and group_modes converged only through ngspice's transient fallback, after gmin and source stepping failed, and the sign-off prints a note that a node may float or be unsettled. At most corners the run logs of sparam, sparam_series and group_modes warn of a singular matrix at an inner node of a folded rppd resistor to ground in the driver's bias section on a first attempt, and gmin stepping then converges. The fallback found the biased point: sparam_series at slow_cold reads 14.12 dB of S21 against 14.15 dB in the sparam bench, whose operating point converged directly, and the group inputs and collectors of group_modes rest at the levels of slow_hot, which has the same supply. At slow_cold vddl sits only 20 to 40 mV above the trip of the vddl-good detector (see Bias loop), the likely reason that Newton's method needs help there. The cause was not isolated further.

## Supply and decoupling

Every bench feeds vcc and vddl through netlist/comla_supply.spice, one bond wire of 1 nH and 0.1 ohm and a 60 fF pad between each source and its pin, placed by bench/supply_path.spice. 1 nH is about 1 mm of wire. The supply resonance is lowest and sharpest with the longest wire, so every bench, the stability runs included, uses that value. The ground is still one ideal node (signoff/pending).

Each cell decouples vcc with CD (cap_cmim 40 x 40 um, about 2.4 pF) at the right end of its row. With the bond wire, the two CD resonate near 2.2 GHz. Once the stages are biased their collectors damp it, but while they are off nothing does, and vcc rang by ±70 mV for about 10 ns after its 1 ns ramp at power-up. Each cell therefore carries a snubber beside CD, CSN (cap_cmim 70 x 48 um, about 5 pF) in series with RSN (rppd 8.5 x 0.5 um, 23.5 ohm at tt including its heads, from an operating point of the kit's model). The two snubbers together are about twice the decoupling, with a resistance near the 14 ohm of the bond wire against it.

| Peak impedance at the vcc pin, 0.1 to 100 GHz, tt | Cells without snubbers | Cells with snubbers |
|---|---|---|
| Stages biased | 13.6 ohm at 1.45 GHz | 10.9 ohm |
| References off, stages unbiased | 1087 ohm at 2.19 GHz | 19.9 ohm at 1.51 GHz |

The figures come from AC hand runs of the whole amplifier on the extracted cells with a 1 A AC current into the vcc pin, the references at their full value or at 1 nA. With the snubbers, a power-up at tt (vddl with vcc, the references 8 ns later, 1 ns ramps) takes the vcc pin once to 1.088 V, and it settles within about 2 ns (a hand run of the power-up on the extracted cells). A 10% step of either reference at fast_cold moves the vcc pin by at most 4 mV, with one damped swing (bias_step deck with the supplies saved, hand run). The same decks were run by hand again on 2026-12-24 from the CI run folders with the supply pins, the reference pins, the bias lines and the collectors saved, and read by eye. In the power-up at tt (func) vcc peaks at 1.088 V and settles within about 2 ns, the reference pins and the bias lines rise once to their settled values, and the vcc power rises once after the references without overshoot. vddl, though, rings at about 7 GHz after its ramp, to 1.225 V, and settles within about 2.5 ns, since nothing damps its bond wire (doc/failures.md, signoff/pending). In the bias step at fast_cold each pin and bias line rises once, vcc dips by 3.9 mV, the output collectors by 4.5 mV and the driver's collector by 4.0 mV, each with one damped swing, and vddl rings by 0.3 mV at about 7 GHz after each step. At the compression drive at tt (drive), the vcc power overshoots its settled 23.0 mW by 0.6 mW about 0.5 ns after the tone starts and settles within about 2.5 ns, through the bond wire, and the output collectors swing steadily between 0.52 V and 1.47 V from the first nanosecond.

CD's bottom plate and RSN's lower head reach the gnd rail of the bias section by metal: a 6 um Metal1 strap runs under the whole rail to the right end of the row, with Metal2 to Metal5 stacked on it. Before, CD's plate reached ground only through a substrate tie beside it, which LVS and the extraction read as gnd. layout/ground_check.py traces every metal net that touches a substrate tie over the contacts, vias and metals alone, and fails unless that net also holds the gnd label (`make layout-check`, and tests/test_ground_check.py with a planted copy of the old plate).

## Drive

| drive, extracted | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Pout at the 4 dBm-linear drive | 3.70 dBm | 3.60 dBm | 3.44 dBm | 3.81 dBm | 3.76 dBm |
| Peak VCE of any HBT at that drive | 1.47 V | 1.42 V | 1.41 V | 1.52 V | 1.52 V |
| PAE at that drive | 8.32% | 8.37% | 7.92% | 8.20% | 8.07% |
| DC power at that drive | 27.4 mW | 26.2 mW | 26.2 mW | 28.7 mW | 28.8 mW |
| Pout at the 6 dBm-linear drive | 5.53 dBm | 5.37 dBm | 5.11 dBm | 5.69 dBm | 5.61 dBm |

The table is from the CI run of 2026-12-24 (`signoff run signoff/comla.toml`) on the extracted cells with the snubbers and the supply model. Against the run before both, Pout moved by at most 0.01 dB and PAE fell by 0.03 to 0.06 points.

At slow_hot the output falls 0.56 dB short of the linear 4 dBm and stays 0.44 dB above the 3 dBm row, and the 15 ns record is steady from its first nanosecond (drive, slow_hot, extracted). The peak VCE is highest at fast_cold, 78 mV under the 1.6 V limit, because the tuning on the extracted cells raised the output load and with it the collector swing.

## Overdrive and maximum ratings

`make overdrive` runs bench/overdrive.sp at tt and fast_cold. It steps the available input power in 1 dB steps from that corner's 4 dBm-linear drive to 6 dB above it and prints Pout, gain and PAE (measure/drive.py) and the peak VCE of the driver, the output array and both reference units over the last 2 ns of each 15 ns run.

| Step above the compression drive | 0 dB | 1 dB | 2 dB | 3 dB | 4 dB | 5 dB | 6 dB |
|---|---|---|---|---|---|---|---|
| tt, available input power | −11.66 dBm | −10.66 dBm | −9.66 dBm | −8.66 dBm | −7.66 dBm | −6.66 dBm | −5.66 dBm |
| tt, Pout | 3.70 dBm | 4.63 dBm | 5.53 dBm | 6.39 dBm | 7.12 dBm | 7.72 dBm | 8.19 dBm |
| tt, peak VCE of the output array | 1.47 V | 1.52 V | 1.58 V | 1.64 V | 1.70 V | 1.75 V | 1.79 V |
| tt, peak VCE of the driver | 1.26 V | 1.29 V | 1.32 V | 1.36 V | 1.39 V | 1.44 V | 1.48 V |
| fast_cold, available input power | −13.51 dBm | −12.51 dBm | −11.51 dBm | −10.51 dBm | −9.51 dBm | −8.51 dBm | −7.51 dBm |
| fast_cold, Pout | 3.81 dBm | 4.76 dBm | 5.69 dBm | 6.60 dBm | 7.46 dBm | 8.18 dBm | 8.75 dBm |
| fast_cold, peak VCE of the output array | 1.52 V | 1.58 V | 1.64 V | 1.70 V | 1.77 V | 1.83 V | 1.89 V |
| fast_cold, peak VCE of the driver | 1.32 V | 1.36 V | 1.39 V | 1.43 V | 1.48 V | 1.53 V | 1.58 V |

The table is from `make overdrive` on 2026-12-24 on the extracted cells with the vcc snubbers and the supply model. At tt ngspice gave up the transient of the 5 dB step 0.1 fs before its 15 ns end (timestep too small), so `signoff sim` failed the corner and `make overdrive` stopped before fast_cold. The tt figures were read from that run's records with measure/drive.py by hand, and fast_cold was run alone (`signoff sim signoff/comla.toml overdrive --corner fast_cold`). The reference units stay between 1.05 V and 1.11 V. The output array reaches 1.6 V first, at about 2.3 dB above the compression drive at tt (−9.4 dBm available) and 1.4 dB above it at fast_cold (−12.1 dBm), interpolated between steps. The driver stays under 1.6 V at every step. The largest step that kept every HBT at or under 1.6 V was −9.66 dBm at tt and −12.51 dBm at fast_cold. The datasheet therefore rates the available input power at 1.0 dB above each corner's 4 dBm-linear drive, the fast_cold step. The record at 6 dB above compression at fast_cold settles within its first nanosecond, where the output array peaks at 1.91 V against 1.89 V over the last 2 ns, and the mean vcc power then stays within 0.4 mW of its value at the end, with no ringing on the collectors or the reference units. The rating was measured at tt and fast_cold only, and fast_hot, with the same supply and slightly less gain, was not run. On the schematic the largest such step at fast_cold was −13.8 dBm. The output load rose when the coils were tuned again on the extracted cells, and with it the collector swing.

## Bias loop

Each stage mirrors 1.0 mA per reference unit from separate npn13G2 units with the same 3.12 kohm ballast as an array unit. The driver has one unit (iref1 = 1 mA, mirror 6:1), and each driver emitter has its own 3.12 kohm RB, so the mirror is exactly 1:6. The output stage has two at full bias, QR1 on emit2 and QR2 on emit3 (iref2 = 2 mA, mirror 16:2), and switches in two more in back-off mode (see Back-off mode below). The kit draws one 10% area factor per npn13G2 instance, so the second unit halves the weight of a single reference draw.

A 40 um sg13_lv_nmos source follower MH (eight fingers) on vddl drives the bias line, with RP (34 um of rppd) to ground, which sets about 50 uA of follower current. It draws no gate current, so the mirror has no beta error. At half the current of the earlier 10 um follower its body-raised threshold costs less, which keeps the iref pin under 1.55 V at slow_cold. Each reference unit has its own 2400 um diode-connected sg13_lv_pmos MD (240 fingers) from the iref pin to its collector, with its body on the pin. The diode drops the pin to a reference collector voltage near the array's, and it follows the follower's gate-source voltage over process and temperature.

Each unit also brings a 5.4 pF cap_cmim CI on the iref node in series with an 89 ohm rppd RZ. The loop's gain and its capacitance both scale with the number of units, so the crossing stays below 0.5 GHz, and RZ puts a zero below the crossing. Below about 1 MHz the opened loop gain is negative real, because a reference unit that has warmed up carries less current as its collector voltage rises. The opened loop then has a slow right-half-plane pole, which the closed loop removes, and the margin is read at the unity crossing.

A power-down clamp holds the iref pin low until vddl can carry the followers. While vddl is down, the thick-oxide PMOS MPC (gate on vddl, source and body on the pin) pulls the clamp node up to the pin, and one 20 um sg13_lv_nmos MC per reference unit sinks the whole reference from the pin to ground. As vddl rises, MPC lets go and RPU (49.5 kohm to vddl) holds the clamp node up until the vddl-good detector raises ready, whose MNC then pulls the clamp node down. The detector compares 0.73 vddl (the RT1 and RT2 divider) with one VBE (QD fed through RD from vddl) in the matched NMOS pair MNA and MNB, which cancels their thresholds, with the PMOS mirror MPA and MPB as load. It trips between the level at which vddl carries the followers and about 1.05 V at every corner. The pin then charges into the loop from below, so the vcc current settles without a peak. The follower conducts in reverse into a low vddl and holds the bias line near vddl, so a resistive bleed from the pin to the bias line cannot do this job.

The figures below are from the extracted cells with the snubbers and the supply model: from the CI run of 2026-12-24 (`signoff run signoff/comla.toml` for idle, func and bias_step, `signoff run signoff/comla_core.toml` for driver_bias_step), and from `signoff sim signoff/comla.toml loopgain --corner tt,slow_cold,slow_hot,fast_cold,fast_hot` on the same day.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|
| iref1, iref2 pin (V) | 1.388, 1.401 | 1.520, 1.535 | 1.406, 1.432 | 1.343, 1.349 | 1.205, 1.217 | idle |
| Output-stage current against 16:2 of the delivered reference | −0.30% | −1.30% | −0.79% | +0.74% | +1.53% | idle |
| Driver current against 6:1 | −0.08% | −1.08% | −0.48% | +0.89% | +1.75% | idle |
| Reference and array collector-emitter voltage, output stage (V) | 1.013, 0.995 | 1.054, 0.945 | 1.021, 0.945 | 1.005, 1.045 | 0.948, 1.045 | idle |
| DC power without drive | 26.4 mW | 25.5 mW | 25.3 mW | 27.7 mW | 27.5 mW | idle |
| Peak vcc current over settled, worst of the three power-ups | 1.003 | 1.006 | 1.004 | 1.000 | 1.000 | func |
| Least delivered reference over programmed | 100.03% | 100.02% | 100.03% | 100.03% | 100.04% | func |
| Worst overshoot after a 10% reference step, both stages | 4.5% | 2.7% | 1.4% | 7.8% | 6.0% | bias_step |
| Phase margin, driver and output (degrees) | 108, 108 | 113, 116 | 110, 114 | 108, 94 | 102, 100 | loopgain |
| Unity-gain crossing, driver and output (MHz) | 295, 353 | 256, 294 | 199, 196 | 412, 516 | 323, 388 | loopgain |
| Worst overshoot after a 10% reference step, driver alone | 4.5% | 2.7% | 1.4% | 7.9% | 6.0% | driver_bias_step (signoff/comla_core.toml) |

The idle figures are the CI run's nominal ones, without mismatch. With the snubbers and the supply model the output loop crosses higher, by up to 20 MHz, and its margin fell by up to 12 degrees, at fast_cold from 106 to 94 degrees (loopgain runs before and after). The driver's loop did not move. The cause was not isolated. The worst overshoot is that of a bias line, which also holds a slow thermal settling after the step. The bench references come from bench/reference.spice, a current source fed from a 2.0 V rail whose output falls away within about 0.1 V of the rail. The delivered current is 0.03 to 0.07% above the programmed one because of the source's 1 Mohm output resistance.

The func bench ramps vcc first, then vddl and the references 8 ns apart, in both orders, so the pin reaches its resting value while vddl is down, and a third time with vddl held at 0.7 V for 10 ns with the references up. It prints the peak vcc current during power-up over its settled value (power_up_surge, at most 2) and the delivered reference current (iref_delivered, at least 99%). The waveforms of the power-ups at slow_cold show the vcc current rising once to its settled value, with no overshoot (func, slow_cold, extracted). While vddl is down the pins rest near 1.16 V, below their settled 1.52 to 1.54 V. With vddl held at 0.7 V they sit near 1.41 V while the bias lines cannot rise above vddl, and once vddl moves on, the clamp pulls them to 0.2 to 0.4 V until the detector trips (a hand run of the paused power-up at slow_cold with a 1.05 V supply).

The vddl-good detector trips at 1.04 to 1.06 V of vddl at slow_cold and at 0.86 to 0.88 V at fast_hot (a DC sweep of vddl on the extracted cells). The fast_hot trip lies just above the vddl at which the follower can hold the 0.82 V bias line, and the slow_cold trip 20 to 40 mV under the lowest vddl of 1.08 V. With so little overdrive the detector's output rises over about 12 ns at slow_cold, so the stages reach their current about 15 ns after vddl does. That is slow but safe, since the pins stay clamped until then. The power-up with the pause runs 40 ns past the ramp so that the settled current is read after it (doc/failures.md).

The loopgain bench opens each stage's loop at the follower gate with a 0 V source that carries the AC drive (measure/loopgain.py). It finds the follower by its instance name, xmh, in a schematic netlist, and in an extracted one, whose transistors are numbered, as the NMOS devices between vddl and bias, whose gates it moves together.

To change the number of fixed reference units in a stage, change the bus range [N..1] of RBR, QR, MD, CI, RZ and MC together (and the emitter list of QR in the output stage), the references entry of the BIAS table in layout/core.py, then units_drv or units_out in bench/reference.spice, and the reference probes in bench/bias_step.sp, bench/driver_bias_step.sp, bench/idle.sp and bench/drive.sp. The switched units of the output stage are numbered after the fixed ones, so their names, their nets (sw3, sw4, off3, off4) and the probes in bench/backoff.sp and measure/backoff_loop.py move with the fixed count.

## Back-off mode

In back-off mode the output stage runs at a lower current, which holds PAE up at reduced output power. iref2 stays at 2 mA, and bo[1:0] switches two more reference units, QR3 and QR4, onto it. The array then mirrors 16:3 or 16:4 of the same reference. Full bias (bo = 00) is the default, and the controller sends only 00, 01 and 10.

| bo | Reference units conducting | Design current per array unit | Output-stage current | DC power without drive | iref2 pin |
|---|---|---|---|---|---|
| 00 | QR1, QR2 | 1.0 mA | 15.96 mA | 26.4 mW | 1.401 V |
| 01 | QR1, QR2, QR3 | 0.67 mA | 10.70 mA | 21.1 mW | 1.367 V |
| 10 | QR1 to QR4 | 0.5 mA | 8.05 mA | 18.4 mW | 1.347 V |

The currents are from the idle bench on the extracted cells, 00 from the CI run of 2026-12-24 and 01 and 10 from one run a setting on the same day (`signoff sim signoff/comla.toml idle --corner tt,slow_cold,fast_hot --samples 0 --at bit0=1` for 01 and `--at bit1=1` for 10). The output stage stays within 0.7% of 16 times iref2 over the number of conducting units. The same runs at slow_cold read 15.80, 10.61 and 7.98 mA, and at fast_hot 16.25, 10.87 and 8.15 mA, with the iref2 pin at most 1.535 V (slow_cold, 00). By the decoder's logic, code 11 turns both switched units on, as 10 does. It was not simulated.

### Circuit

QR3 and QR4 have the 3.12 kohm ballast RBR of the fixed units. The collector of QR3 is on cref1 and that of QR4 on cref2, so each shares the MD of a fixed unit and needs no diode, CI or clamp switch of its own. Both emitters are on emit1. The outer groups sit symmetrically on the emitter bus, so emit1 is at the DC level of emit4, and the channel along the row has one free metal left for the wire (see the layout section Output stage). With 01, MD1 carries two units and MD2 one, so cref1 sits about 30 mV under cref2, and QR2 carries 0.75% more than QR1 and QR3 (the step run of backoff_loop at fast_cold).

Each switched unit is fed from the bias line through a series sg13_lv_pmos MS, with its body on the bias line. The bias line sits between 0.82 and 0.95 V, so a PMOS with its gate at ground conducts the unit's base current, where an NMOS with its gate at vddl would not. An sg13_lv_nmos MG pulls the node between MS and RBR (sw3, sw4) to ground and holds the unit off through RBR. One signal drives both gates of a unit, high for off. A decoder on vddl in the same cell makes off3 = bo1 NOR bo0 and off4 = NOT bo1, from the NOR (MNP1, MNP0, MNN1, MNN0) and the inverter (MIP, MIN).

| Device | Size | Reason |
|---|---|---|
| MS3, MS4 | 20 um, 0.13 um, 4 fingers | 170 ohm on at tt with 0.86 V on the bias line (a hand run of the kit's model), so the base current of about 1 uA drops 0.2 mV, under 1% of the unit's current |
| MG3, MG4 | 2 um, 0.13 um | 50 pA of leakage at tt while the unit is on, drawn from the bias line and not through the reference |
| Decoder | 2 um, 0.13 um each | The narrowest device that the bias section's wiring takes |

The switches sit on the bias line, not in the base, so their capacitance stays off the reference base, whose pole behind RBR sets the loop's second pole.

### Efficiency

The backoff bench (bench/backoff.sp with measure/backoff.py) first drives the amplifier at full bias at the drive bench's compression drive (4 dBm − S21 available) and reads the output power. It then aims each setting at 6 dB below that output. It takes the setting's own S21 for a first drive, corrects the drive on two 3 ns runs, and measures a 15 ns run with the drive bench's windows, which must agree within 0.05 dB. PAE counts vcc, vddl and both reference pins, as the drive bench does.

| backoff, extracted | tt | fast_cold | slow_hot |
|---|---|---|---|
| Output power at the compression drive | 3.70 dBm | 3.81 dBm | 3.44 dBm |
| Target output power | −2.30 dBm | −2.19 dBm | −2.56 dBm |
| Output power, 00, 01 and 10 | −2.302, −2.302, −2.302 dBm | −2.196, −2.196, −2.195 dBm | −2.563, −2.563, −2.563 dBm |
| Available input power, 00, 01 and 10 | −17.84, −17.49, −17.14 dBm | −19.64, −19.26, −18.87 dBm | −15.18, −14.84, −14.47 dBm |
| DC power, 00, 01 and 10 | 26.6, 21.5, 19.0 mW | 27.9, 22.5, 19.9 mW | 25.5, 20.6, 18.2 mW |
| PAE, 00 (pae_full_pct) | 2.15% | 2.12% | 2.06% |
| PAE, 01 | 2.66% | 2.63% | 2.53% |
| PAE, 10 (pae_pct, the better setting) | 3.00% | 2.97% | 2.85% |
| Peak VCE of any HBT in the three runs | 1.23 V | 1.28 V | 1.18 V |
| Peak VCE of any HBT at the compression drive | 1.47 V | 1.52 V | 1.41 V |

The figures are from the CI run of 2026-12-24, which runs the backoff bench at every corner on the extracted cells with the snubbers and the supply model. slow_cold and fast_hot read 2.99% and 2.96% at 10 against 2.16% and 2.10% at full bias. The records were read at tt and fast_cold in the first runs of this bench, before the supply model: every record was steady from its first nanosecond, with no drift on the bias lines, the iref2 pin or the collectors, and the switched feeds sat at ground or at the bias line. At 10 the amplifier gives 1.38 to 1.41 times the full-bias PAE over the five corners, short of twice the full-bias figure. The driver (6 mA), iref1 and iref2 (about 4.1 mW at their pins) and vddl stay as they are, about 10.4 mW, and at −2.3 dBm out they cap the gain in PAE whatever the output stage draws. By hand, even an output stage that drew nothing would give only 2.6 times. The back-off PAE row (backoff_pae) is a stretch row and gates nothing.

### Bias loop

The backoff_loop bench (measure/backoff_loop.py) opens the output loop at the follower gate as the loopgain bench does, and steps iref2 by 10% with a 50 ps edge, in each setting. The overshoot is the worst of the bias line, the stage current and every conducting reference collector.

| backoff_loop, extracted | tt | fast_cold | slow_hot |
|---|---|---|---|
| Crossing, 00, 01 and 10 (MHz) | 353, 457, 508 | 516, 591, 634 | 196, 287, 353 |
| Phase margin, 00, 01 and 10 (degrees) | 108.2, 101.0, 97.2 | 93.6, 88.2, 86.6 | 114.2, 114.1, 111.1 |
| Overshoot after a 10% iref2 step, 00, 01 and 10 | 3.3%, 3.3%, 3.1% | 6.0%, 5.6%, 5.2% | 0.9%, 1.2%, 1.3% |

fast_cold and slow_hot are from the CI run of 2026-12-24 and tt from `signoff sim signoff/comla.toml backoff_loop --corner tt` on the same day, on the extracted cells with the snubbers and the supply model. Before both, the least margin was 97.5 degrees (fast_cold, 10). The rows backoff_loop_margin (at least 45 degrees) and backoff_loop_overshoot (at most 20%) hold at fast_cold and slow_hot. The loop gain does not follow the number of conducting units. In the first runs of this bench, before the supply model, it rose below 1 GHz by up to 1.55 times from 00 to 10 and was the same in every setting above 3 GHz. The likely cause is the load on the bias line. The bases of the array and the reference units load the follower through their ballasts, and at a lower current their input resistance is higher, so more of the follower's swing reaches each reference base. The margin falls by at most 7 degrees from 00 to 10, so the loop needs no more CI and no other compensation. The step records at fast_cold showed each signal rising once, with the slow thermal settling of the bias line after it, in every setting (read before the supply model).

### Full bias with the back-off devices

The switched units, their switches and the Metal5 wire on emit1 load the full-bias circuit a little. These single runs on the extracted cells at full bias were compared when the switched units were added, before the snubbers and the supply model, so neither column holds the present figures, which stand in the tables above.

| Bench and corner | With the back-off devices | Before the back-off devices |
|---|---|---|
| sparam, tt: S21 at 60 GHz, worst S11, least K | 16.12 dB, −15.9 dB, 3.00 | 16.16 dB, −15.9 dB, 2.98 |
| drive, slow_hot: Pout, peak VCE, PAE | 3.44 dBm, 1.41 V, 7.97% | 3.44 dBm, 1.41 V, 7.98% |
| idle, tt: output-stage current, DC power | 15.96 mA, 26.5 mW | 15.96 mA, 26.5 mW |
| bias_step, fast_cold: worst overshoot | 7.8% | 7.8% |
| func, slow_cold: power-up surge, delivered reference, tone gain | 1.006, 100.02%, 14.37 dB | 1.006, 100.02% |
| loopgain, tt: output crossing and margin | 331 MHz, 110.5 degrees | 338 MHz, 113 degrees |
| interstage, slow_hot: cascade ratio | 2.37 | 2.39 |
| sparam_series, tt: least K, largest \|Δ\| | 3.04, 0.784 | 3.02, 0.784 |
| group_modes, fast_cold: kick decay, inputs and collectors | 3.2e-6, 9.0e-6 | 3.2e-6, 8.5e-6 |
| loadpull, tt: optimum against the hand value | 5.5% (27.6 against 29.3 ohm) | 5.2% |
| overdrive, fast_cold: peak VCE of the output array at 0, 1 and 2 dB over | 1.52, 1.58, 1.64 V | 1.52, 1.58, 1.64 V |

Each run was `signoff sim signoff/comla.toml BENCH --corner C --samples 0`. The largest move is 0.04 dB of S21 at tt, from the capacitance that the switched units and their wire add to emit1 and the bias line. The overdrive rating did not change then, and QR3 and QR4, off at full bias, stayed under 1.1 V at every overdrive step.

## Mismatch

`make mismatch` runs 16 fixed-seed mismatch samples of the drive bench at slow_hot, where gain and PAE are lowest, and of the bias_step bench at fast_cold, where the bias loops are fastest, outside CI (scripts/mismatch.py). The figures below are from one such run on 2026-12-24 on the extracted cells with the snubbers and the supply model.

| Figure, 16 samples | Nominal | Worst sample | Spread | Limit |
|---|---|---|---|---|
| Pout at the 4 dBm-linear drive, slow_hot | 3.44 dBm | 3.37 dBm | 3.37 to 3.47 dBm | at least 3 dBm |
| PAE at that drive, slow_hot | 7.92% | 7.52% | 7.52 to 8.39% | at least 6% |
| Worst overshoot after a 10% reference step, fast_cold | 7.77% | 8.00% | 7.43 to 8.00% | at most 20% |

The output power hardly moves, because the output array sets the compression and its current is mirrored from two reference units. PAE moves more, mostly with the driver's current, which follows its single reference unit. The output-stage current varies by 6.0% (sigma over mean, the iout_mismatch row of the idle bench at tt, 16 samples, CI run of 2026-12-24). The same row read 7.6% in the CI runs of the layout with the switched reference units before the snubbers and 6.1% before those units. A sigma from 16 samples has a standard error of about 18% of itself, so the readings do not differ by more than their spread.

## Budgets on the measured figures

| Budget | Plan | Extracted, CI run of 2026-12-24 | Bench and corner |
|---|---|---|---|
| S21 at 60 GHz, tt | 18.3 dB | 15.66 dB | sparam, tt |
| S21 at 60 GHz, slow_hot | about 15 dB | 12.80 dB | sparam, slow_hot |
| Pout at 4 dBm linear drive, slow_hot | | 3.44 dBm | drive, slow_hot |
| Load-pull optimum against the hand value, tt | within 25% | 5.3% (27.7 against 29.2 ohm) | loadpull, tt (signoff/comla_core.toml) |
| Peak VCE at that drive, fast corners | 1.46 V | 1.52 V | drive, fast_cold |
| DC power, tt | 36.8 mW | 26.4 mW | idle, tt |
| PAE at the compression drive, slow_hot | | 7.92% | drive, slow_hot |

The DC power is lower than planned because the array runs 16 mA instead of 23 mA and the driver 6 mA instead of 11 mA. The swing ratio of 2.0, not the 1.5 of the CMOS slides, is what allows the smaller array.

## Open points

The items below are known and not yet mended.

- The vddl-good detector has 20 to 40 mV of overdrive at slow_cold with vddl at the bottom of its range, so the bias there comes up about 15 ns after vddl. A detector whose trip follows the follower's own headroom, rather than one VBE, would widen both ends of its window. With mismatch, a part with slow transistors and fast passives at 0 C and vddl 1.08 V can stay below the trip, and its output stage then stays off.
- Under mismatch the output-stage current varies by 6.0% (sigma over mean, 16 samples at tt, idle, extracted, CI run of 2026-12-24). The driver, with one reference unit, varies more (see Mismatch).
- In back-off the PAE at 6 dB below the compression output is 1.38 to 1.41 times its full-bias value (backoff, every corner, extracted, CI run of 2026-12-24), against an aim of twice. The driver, the reference pins and vddl draw about 10.4 mW that back-off leaves alone. Switching a second reference unit onto iref1 at bo = 10 would halve the driver's 6 mW, and by hand a deeper output step (six units at 10) with it would bring the ratio near 2.
- The iref2 pin rises by up to 67 mV for about 1 ns on a step down of the back-off code and peaks at 1.585 V at slow_cold, 15 mV under the thin-oxide limit (backoff_step, slow_cold, extracted). On the same step the output-stage current overshoots its new value by up to 3.2 mA, 64% of the step, at fast_cold (doc/controller.md, Mode change on transistors). Slowing the switches' turn-on, so that the switched base draws its charge from the bias line over a longer time, is the first thing to try for both. It was not simulated.

## Layout

Both stage cells are drawn by layout/core.py from the kit's PCells (library SG13_dev), one PCell at a time. Every device size and count is in the two tables at the top of the script, RF for the RF row and BIAS_SECTION for the bias section (which BIAS gives to each stage with its number of reference units), and the two parts are drawn by separate functions. `make layout` writes build/layout/comla_drv.gds and build/layout/comla_out.gds, `make layout-png` draws the pictures below, and `make layout-check` runs DRC, LVS and extraction through signoff/comla_core.toml. Each cell is flat apart from the PCell instances. Coordinates are in um, with the origin at the centre of the transistor row on the emitter line, x along the row and y towards the collector side. The top edge of the RF row is at y = 6.59.

### Output stage

The sixteen units stand in four groups of four at a 7 um pitch. The groups abut in pairs on either side of CO, so the group centres are at x = ±18.48 and ±46.48. Each unit is a column: the npn13G2 at the top, RS turned under it, RB beside RS from the CC node up to the bias line, and CC under RS. The collectors of a group rise to a TopMetal1 bar along the top edge, and the emitters to a TopMetal2 bar over the transistors, which reaches the top edge through a 4 um stub at the group centre. The CC top plates of a group are joined by a TopMetal1 bar whose 4 um stub runs to the bottom edge, and RG1 to RG3 sit between these bars under the CC row. The bias line runs on Metal2 under the row.

The four reference units stand in line with the row, left of group 1, QR1 and QR2 first (x = −63.98 and −70.98) and the switched QR3 and QR4 after them (x = −77.98 and −84.98), each with RBR under it. Their emitters run along the channel between the emitter and collector stacks of the row, QR1 on Metal3 to the first unit of group 2 (emit2), QR2 on Metal4 to the first unit of group 3 (emit3), and QR3 and QR4 on one Metal5 wire to the first unit of group 1 (emit1). Their collectors rise on Metal3 to the MD rows, QR3 to the heads of MD1 and QR4 to those of MD2. The RBR of a switched unit does not touch the bias line, which passes under it. Its lower end drops on Metal1 below the bias line and rises on Metal3, 2.5 um right of the unit, to its sw track in the channel.

![Output stage layout](layout_comla_out.png)

### Driver stage

The six driver emitters stand at a 7 um pitch around x = 0, each with its own CIN under its base and its RB under CIN down to the bias line (Metal2, y = −25.03). The collectors rise to a TopMetal1 bar, the emitters to a TopMetal2 bar with its stub at the centre, and the CIN top plates are joined along their foot, with the input stub running to the bottom edge. The reference unit QR1 stands left of the row (x = −24.5), with its emitter on the channel to the first driver emitter. CD closes the row on the right.

![Driver stage layout](layout_comla_drv.png)

### Bias section

The bias section of each stage lies left of its RF row and is drawn from the BIAS table alone. Its small devices stand in one line hung from just under the row's top edge, from right to left: RP, the follower MH, the clamp switches MC (drawn as one NMOS, since the MC of every reference unit joins iref to ground under the same gate), MNC, MPC with its own well tie on iref, the detector mirror MPA and MPB with a well tie on vddl, MNA, MNB, the diode QD, and the folded resistors RPU, RT1, RT2 and RD. In the output stage the back-off devices follow QD: MS3 and MS4 with a well tie on the bias line, MG3 and MG4, the decoder's PMOS with a well tie on vddl, and its NMOS. CDL closes the line. Above it, nine Metal2 tracks form a channel, one for each net of the section (gnd, vddl, bias, clamp, ready, na, sense, vbe and iref from the bottom), and every terminal reaches its track by a Metal3 riser. The output stage has seven more tracks under iref (sw3, sw4, off3, off4, nor, bo0 and bo1), and the bo0 and bo1 tracks carry the port labels. The script refuses to draw a Metal3 shape that comes within 0.21 um of another net's, and places each RZ clear of every net's Metal3. The bias track meets the row's bias line through a riser just left of the reference units.

The MD diodes are drawn at the schematic's finger width, in blocks of 30 PMOS fingers of 10 um, four blocks to a row and two rows to each 2400 um diode, above the channel and left of the RF row, in a shared NWell on iref. An ntap runs the full height of every gap between blocks, which keeps every part of the PMOS within the kit's 20 um latch-up distance of a tie, and the well reaches 1 um past every tie. The sources join along the foot of each row (iref), and a Metal3 riser at the left end joins the feet to the channel. The drains and gates of a row join along its head, and each reference collector rises on Metal3 through the heads of its own two rows (cref1, cref2). Note that the finger width matters although LVS compares only the total width: the kit's PMOS model gives a source-gate voltage 0.23 V higher at 1 mA with 60 um fingers than with 10 um fingers, which moved the mirror ratio by 5% (doc/failures.md).

CI of each reference unit stands left of the MD rows, with RZ beside its bottom plate. CI's top plates (iref) reach the channel through a Metal2 to Metal5 stack beside the first plate.

RPU, RT1, RT2 and RD (96, 58, 154 and 194 um of 0.5 um rppd) are drawn as equal straight pieces of at most 50 um in series, joined at alternate ends on Metal1 (2, 2, 4 and 4 pieces). LVS merges them into the schematic's one resistor. The kit's model adds an end resistance of 35 ohm·um over the width at each end of a piece, about 70 ohm for 0.5 um, so each extra piece adds about 140 ohm in the extracted netlist: RD, RT1 and RT2 read about 0.4 to 0.5% high and RPU 0.3%, and the RT1 to RT2 ratio moves by less than 0.1%.

A Metal1 ground rail with substrate ties runs under the section, and a row of ties runs under the transistors. The substrate is gnd.

### Ports and labels

| Port | Cell | Layer | x | y |
|---|---|---|---|---|
| col1, col2, col3, col4 | comla_out | TopMetal1 | −46.48, −18.48, 18.48, 46.48 | 6.59 (top edge) |
| emit1, emit2, emit3, emit4 | comla_out | TopMetal2 | −46.48, −18.48, 18.48, 46.48 | 6.59 (top edge) |
| in1, in2, in3, in4 | comla_out | TopMetal1 | −46.48, −18.48, 18.48, 46.48 | −21.04 (bottom edge) |
| col (top plate of CO) | comla_out | TopMetal1 | 0 | 6.59 |
| out (bottom plate of CO, raised) | comla_out | TopMetal2 | 0 | 6.59 |
| col, emit | comla_drv | TopMetal1, TopMetal2 | 0 | 6.59 (top edge) |
| in | comla_drv | TopMetal1 | 0 | −25.96 (bottom edge) |
| vddl, iref, vcc | both | TopMetal1 | on CDL, CI and CD | |
| bo1, bo0 | comla_out | Metal2 | −209.20, −204.49 (left end of their tracks) | 21.59, 20.59 |
| gnd | both | Metal1 | ground rail | |

Each group's col and emit ports sit at the same point of the top edge, on TopMetal1 and TopMetal2. Their straps must part above the edge, since comla_coil models no coupling between them. The inner nets carry text labels, so the extracted netlist keeps their names for the benches: bias, cref1 and cref2 (cref1 in the driver), bref1 to bref4, zero1 and zero2, the clamp and detector nets clamp, ready, na, sense and vbe, and the back-off nets sw3, sw4, off3, off4 and nor. The reference transistors keep their names (xqr1 to xqr4) for device probes.

### Bus straps

The bus between the groups and the roots is not drawn. It enters netlist/comla.spice as comla_coil instances. With the roots of col, emit and in at x = 0 on their edge, the ports imply a trunk of 32.5 um from the root to a branch point between two groups and a branch of 14 um to each group, with the straps running along the edge. The values use L = 0.2 nH/mm · l · (ln(2l/(w + t)) + 0.5), 4 um wide straps, and Magic's sheet resistances of 18 mohm/sq (TopMetal1, 2 um thick) and 11 mohm/sq (TopMetal2, 3 um thick). Magic extracts no inductance, so the straps inside the cells enter the same way, added to the bus segment they continue.

| Segment | Layer | Length | L | R |
|---|---|---|---|---|
| Base and collector trunk | TopMetal1 | 32.5 um | 18.72 pH | 0.146 ohm |
| Base branch, with the 4.2 um input stub | TopMetal1 | 14 um | 6.41 pH | 0.082 ohm |
| Collector branch | TopMetal1 | 14 um | 5.71 pH | 0.063 ohm |
| Emitter trunk | TopMetal2 | 32.5 um | 17.72 pH | 0.089 ohm |
| Emitter branch, with the 6.6 um emitter stub | TopMetal2 | 14 um | 6.78 pH | 0.057 ohm |
| Output strap, CO bottom plate to out | TopMetal2 | 17 um | 7.07 pH | 0.047 ohm |
| Driver input stub, CIN bar to in | TopMetal1 | 10.1 um | 3.46 pH | 0.045 ohm |
| Driver emitter stub | TopMetal2 | 6.6 um | 1.50 pH | 0.018 ohm |

A trunk carries at most 8 mA of DC, and the kit's DC limits are 15 mA/um on TopMetal1 and 16 mA/um on TopMetal2, so the strap width is set by inductance and loss, not by current.

### Verification

| Check | comla_drv | comla_out |
|---|---|---|
| Size | 306.5 × 130.4 um | 454.7 × 137.4 um |
| DRC, kit's KLayout decks | 0 violations | 0 violations |
| LVS | 41 devices, 7 ports match | 111 devices, 20 ports match |
| Wiring capacitance (pex) | 659 fF | 1394 fF |

The table is from the CI run of 2026-12-24 (`signoff run signoff/comla_core.toml`), with the snubbers drawn.

`make layout-check` runs `signoff run signoff/comla_core.toml --only drc,lvs,pex` (27 s of checks in the CI run of 2026-12-24) and then layout/ground_check.py (see Supply and decoupling). Antenna and density rules are not run. The kit's decks, as `signoff` runs them, do not report two rules that layout/core.py therefore keeps by construction: TV2.d, for a TopVia2 with no TopMetal2 over it (a reference unit, which has no emitter bar over it, takes no TopVia2), and Mn.e, where a channel wire passes the emitter stack of a unit that it crosses (the channel starts 0.24 um above the stacks). Most of the wiring capacitance sits on iref and cref (the MD row over its own wiring), in parallel with CI and with the diodes' own gate capacitance. The RF nets carry a few femtofarads each.

The benches simulate Magic's netlist of each cell with the parallel fingers of every MOS merged into one device with ng fingers, as the schematic draws them (scripts/fingers.py, run by `make layout` into build/fingers). Magic gives every finger of MD its own transistor, 724 PMOS for the three diodes, and one drive run at tt took about 24 minutes. Merged, it takes about 2.3 minutes, and the idle bench at tt reads the same currents on both netlists (15.961 mA in the array, 6.001 mA in the driver). signoff/comla_core.toml still runs LVS on Magic's own extraction, and checks the merged netlist against the schematic.

The planted layout fault (tests/faults/reference_emitter_open.patch) drops the channel join of each fixed reference emitter, which leaves QR1 and QR2 open. LVS of comla_out catches it (`signoff run signoff/comla_core.toml --only faults`). Its build is `make gds`, the drawing alone, because the extraction step of `make layout` already refuses a layout that does not match its schematic. The planted bias fault of signoff/comla.toml (tests/faults/iref_capacitor_dropped_digit.patch) enters the iref capacitors of the output stage as 6 um squares in both the schematic and the layout table, and bias_step at fast_cold reads 35.1% against the 20% row (the fault run of `signoff run signoff/comla.toml` in the CI run of 2026-12-24, extracted).

### Changing device values

When the schematic values change, edit only the tables at the top of layout/core.py (a size that differs between the stages goes into that stage's BIAS entry), and run `make layout-check`. Every position follows from the PCell shapes. The floor plan has these limits:

- MD must be a whole number of rows of four 30-finger blocks (120 fingers a row). A resistor in the section must split into equal pieces on the 5 nm grid.
- The output stage takes its reference units left of the row, the k-th at 7·k um left of group 1, with its emitter on emit2, emit3 and so on. Each fixed reference unit adds an MD head, a CI with its RZ and a channel wire.
- The switched units (the switched entry of BIAS, with the sizes of the BACKOFF table) follow the fixed ones. Each shares the MD of the fixed unit whose number it takes modulo the fixed count, and all of them put their emitters on the one Metal5 wire to emit1. The decoder serves exactly two, and the script stops for any other count.
- If a riser would come too near another net's, the script stops with both shapes named. Change the order of the devices in bias_section or the track order in TRACKS.
