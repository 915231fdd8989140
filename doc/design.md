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
