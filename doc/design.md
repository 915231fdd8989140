# Comla design notes

Comla is sized by the load-line method of "Power Amplifier Design Methodology" (mmWave class-A PA Design Algorithm), run in its order: bias, collector swing, emitter count from OP1dB = V1·Ipp/4, degeneration, and the cascade split. Every figure here is from a schematic run (`signoff sim signoff/comla.toml BENCH --corner CORNER`), with the bench and corner named.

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

V1 is the supply less the DC drop of the collector and emitter coils less the knee. At slow_cold that is 0.95 V − 2 mV − 0.44 V = 0.51 V. The swing is centred on the supply, so the collector peaks at vdd + V1. At the compression drive the fast corners give 1.05 V plus the 0.39 V that the drive bench measures, 1.44 V, under the 1.6 V breakdown with 0.16 V to spare.

## Output stage

The output collector must give OP1dB,2 = 4.3 mW at slow_cold, which leaves margin for the cascade and the output match on the 3 dBm row. OP1dB = V1·Ipp/4 with V1 = 0.51 V needs Ipp = 34 mA, which the device bench's 2.50 mA per emitter turns into 14 emitters, and a load line R_LOPT = 2·V1/Ipp = 30 ohm. The drive bench then showed 14 units compressing at 2.77 dBm at slow_hot while the collector still had 0.1 V above the knee, because fT falls at the current peak at the hot corner. The array therefore has 16 units at 1.0 mA (16 mA idle), and the output match (series 165 fF DC block, shunt Lo = 144 pH to 50 ohm, Lc2 = 94 pH resonating the array) presents about 30 ohm.

Each unit has a 3.2 kohm rppd ballast in its base feed. Two operating points of one unit at fast_hot (1.05 V, 85 C, bias line 0.818 V and 0.819 V, run by hand) show a 12 K rise at 1.0 mA, so about 11.4 kK/W, and 17.9 uA of current for the 1 mV step. Without heating the unit would move by about 15.4 uA (1/(VT/Ic + R_B/β + re) with re = 28 ohm), so the electro-thermal loop gain is about 0.14, well below 0.5. A 38 ohm rppd in series with each base and a 9.4 fF coupling capacitor make the interstage high-pass, which holds Rollett K above 1 near 20 GHz (doc/failures.md).

## Degeneration

Emitter degeneration sets the driver's input match. The real part of a degenerated stage's input is about ωT·Le, so Le1 = 18 pH with the base resistance of six emitters gives about 50 ohm, and Lb1 = 94 pH with the 320 fF DC block resonates the input capacitance. The output stage has only Le2 = 5 pH, because its stability comes from the base resistors and the high-pass interstage, and more degeneration cost gain at slow_hot.

## Driver and cascade split

The cascade formula 1/OP1dB = 1/OP1dB,2 + 1/(OP1dB,1·G2) is held to OP1dB,1·G2/OP1dB,2 ≥ 3 at slow_hot. G2 runs from the driver collector to the output collector, interstage included, about 8 dB at slow_hot, so OP1dB,1 must be at least 3 · 4.3 mW / 6.3 = 2.0 mW. Six emitters at 1.0 mA give 6 × 0.335 mW = 2.0 mW at slow_cold on a 67 ohm load line, which the interstage L section (36 fF shunt at the driver collector, Lc1 = 33 pH with a 410 ohm rppd across it, Ls1 = 30 pH) presents. In the drive bench the driver collector swings only 0.1 V at the compression drive, so the output stage sets the compression.

## Bias loop

Each stage mirrors a 1.0 mA reference from a unit in the middle of its array, with the same ballast as an array unit. A 40 um sg13_lv_nmos source follower on vddl drives the bias line, so the mirror has no beta error and the iref pin sits near 1.45 V (1.53 V at slow_cold, under the 1.6 V compliance of the reference). A 500 ohm rppd from the iref pin to the reference collector brings the reference's collector-emitter voltage near the array's. A 5.4 pF cap_cmim on the iref node sets the loop's crossing near 1 GHz, below the pole of the reference base behind its ballast.

## Budgets on the measured figures

| Budget | Plan | Schematic | Run |
|---|---|---|---|
| S21 at 60 GHz, tt | 18.3 dB | BUDGET_S21 | sparam, tt |
| S21 at 60 GHz, slow_hot | about 15 dB | BUDGET_S21SH | sparam, slow_hot |
| Pout at 4 dBm linear drive, slow_cold | 4.5 dBm | BUDGET_POUTSC | drive, slow_cold |
| Pout at 4 dBm linear drive, slow_hot | | BUDGET_POUTSH | drive, slow_hot |
| Peak VCE at that drive, fast corners | 1.46 V | BUDGET_VCE | drive, fast_cold |
| DC power, tt | 36.8 mW | BUDGET_PDC | idle, tt |
| PAE at the compression drive, tt | 5.8 to 7.6% | BUDGET_PAE | drive, tt |

The DC power is lower than planned because the array runs 16 mA instead of 23 mA and the driver 6 mA instead of 11 mA. The swing ratio of 2.0, not the 1.5 of the CMOS slides, is what allows the smaller array, and it moves PAE from the plan's principal risk to a margin of about 1.5 points.
