# Crossings

The specification's ranges allow corners that the five sign-off corners do not hold: the supply at the other end of its range at the slow and fast extremes, passives that come out of the other end of their spread from the transistors, and a power-up from exactly zero. `make crossings` runs the short benches there once, outside CI (scripts/crossings.py, which writes its corners into build/crossings/crossings.toml). Every figure below comes from the extracted layout of both stages, the netlist that signoff/comla.toml simulates. vddl stays at the low end of its range with the slow transistors and at the high end with the fast ones.

These runs predate the supply model of netlist/comla_supply.spice and the vcc snubbers, so they fed vcc and vddl from ideal sources at the pins and were not repeated since. At the five sign-off corners the change moved S21 by 0.3 to 0.7 dB and Pout at the compression drive by under 0.01 dB (doc/design.md, Supply and decoupling).

| Crossing | Process, supply, temperature, passives |
|---|---|
| slow_cold_1v05 | ss, 1.05 V, 0 C, res, cap and hbt wcs |
| fast_hot_0v95 | ff, 0.95 V, 85 C, res, cap and hbt bcs |
| slow_hot_fast_passives | ss, 0.95 V, 85 C, hbt wcs, res and cap bcs |
| fast_cold_slow_passives | ff, 1.05 V, 0 C, hbt bcs, res and cap wcs |

## Small signal, drive and bias

| Figure | slow_cold_1v05 | fast_hot_0v95 | slow_hot_fast_passives | fast_cold_slow_passives | Limit |
|---|---|---|---|---|---|
| S21 at 60 GHz (sparam) | 14.65 dB | 16.97 dB | 12.99 dB | 18.49 dB | at least 10 dB |
| Peak of S21 (sparam) | 15.89 dB at 56 GHz | 17.01 dB at 59 GHz | 13.12 dB at 58 GHz | 19.49 dB at 56 GHz | |
| Worst S11, 57 to 64 GHz (sparam) | −18.97 dB | −12.27 dB | −15.55 dB | −17.86 dB | at most −8 dB |
| Least K, 1 to 150 GHz (sparam) | 3.07 | 3.00 | 4.16 | 2.40 | above 1 |
| Largest \|Δ\|, 1 to 150 GHz (sparam) | 0.986 | 0.986 | 0.986 | 0.986 | below 1 |
| Pout at the 4 dBm-linear drive (drive) | 3.66 dBm | 3.70 dBm | 3.47 dBm | 3.76 dBm | at least 3 dBm |
| Peak VCE at that drive (drive) | 1.53 V | 1.42 V | 1.39 V | 1.54 V | at most 1.6 V |
| PAE at that drive (drive) | 7.78% | 8.82% | 7.97% | 8.20% | at least 6% |
| Pout at the 6 dBm-linear drive (drive) | 5.49 dBm | 5.52 dBm | 5.15 dBm | 5.66 dBm | |
| DC power without drive (idle) | 27.96 mW | 24.94 mW | 25.38 mW | 27.72 mW | at most 45 mW |
| Highest iref pin (idle) | 1.535 V | 1.216 V | 1.434 V | 1.343 V | at most 1.6 V |
| Driver current against 6:1 of the reference (idle) | +0.08% | +0.16% | −0.52% | +1.06% | |
| Output-stage current against 16:2 (idle) | −0.15% | −0.06% | −0.82% | +0.89% | |
| Worst overshoot after a 10% reference step (bias_step) | 2.69% | 6.01% | 2.38% | 6.59% | at most 20% |

Every binding row is met at every crossing. S21 at slow_hot_fast_passives is 0.005 dB under the 13 dB of the stretch row, which is judged at tt only.

## Power-up

The func bench powers up three times at each crossing: vddl before the references, the references before vddl, and vddl held at 0.7 V for 10 ns with the references up. It prints the peak vcc current during power-up over the settled current (the worst of the three), the least reference current delivered into an iref pin, the highest pin voltage, and the gain of a small 60 GHz tone afterwards. The starts from exactly zero (`--at standing=0`) ramp every supply and reference from 0 V rather than from the 5% standing bias of the sign-off runs, at the corners named.

| Run | Tone gain | Peak over settled vcc current | Least delivered reference | Highest iref pin |
|---|---|---|---|---|
| slow_cold_1v05 | 14.57 dB | 1.001 | 100.02% | 1.540 V |
| fast_hot_0v95 | 16.92 dB | 1.003 | 100.04% | 1.223 V |
| slow_hot_fast_passives | 12.96 dB | 1.005 | 100.03% | 1.439 V |
| fast_cold_slow_passives | 18.38 dB | 1.000 | 100.03% | 1.352 V |
| tt, from zero | 16.09 dB | 1.003 | 100.03% | 1.407 V |
| typical_cold (tt, 1.0 V, 0 C), from zero | 16.49 dB | 1.005 | 100.03% | 1.445 V |
| slow_cold, from zero | 14.42 dB | 1.006 | 100.02% | 1.540 V |
| fast_cold, from zero | 18.20 dB | 1.000 | 100.03% | 1.359 V |

Limits: tone gain at least 10 dB, peak over settled current at most 2, delivered reference at least 99%, pin at most 1.6 V.

The first run of the crossings showed a peak over settled current of 2.55 at slow_cold_1v05 and 2.49 at slow_cold from zero, in the power-up with vddl held at 0.7 V. The waveforms showed no surge. With vddl at 1.08 V, the bottom of its range, the vddl-good detector of each stage has about 35 mV of overdrive at 0 C on the slow corner (a DC sweep of vddl puts the trip at 1.04 to 1.06 V), so its output rises over about 12 ns and the bias comes up about 15 ns after vddl. The bench measured the settled current 12 ns after the ramp, before the stages had reached it. The power-up run with the pause now goes on for 40 ns after the ramp and takes the lower of two windows as the settled current (doc/failures.md). The table is from that rerun of the func crossings. The other benches were not run again, since the change touched only that power-up.
