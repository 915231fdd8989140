# Load-pull against the hand value

The loadpull row holds the swept-load optimum of the output stage within 25% of the load-line value R_LOPT = 2·V1/Ipp at tt. Each attempt below is one run of `signoff sim signoff/comla.toml loadpull --corner tt` on the schematic.

| Attempt | Hand value | ropt | rhand | Error |
|---|---|---|---|---|
| 1 | Ipp = 2·Idc, the class-A swing about the idle current | 25.6 ohm | 35.6 ohm | 28.0% (missed) |
| 2 | Ipp = 16 units times the swing of one emitter at 1 dB compression, from the device testbench's load line run inside the bench | 25.6 ohm | 25.8 ohm | 0.8% (met) |
| 3 | V1 and the swing of one emitter at 1 dB compression, the swing scaled by the array's idle current over the emitter's, with nothing taken from the swept loads | 24.8 ohm | 26.2 ohm | 5.1% (met) |

Attempts 1 and 2 take V1 as vdd less the coil DC drops less the knee, the lowest collector-emitter voltage at the 1 dB drive of the best load (0.427 V). That ties the hand value to the search it is compared with. Attempt 3 takes V1 as the fundamental collector swing of one emitter on its own load line at 1 dB compression (0.577 V at tt), the way doc/design.md sizes the array, and runs as the plain deck bench/loadpull.sp on the output array split into four groups with its bus, before the passives were tuned again.

Attempt 1 assumed that the array swings twice its idle current. An npn13G2 driven from a low impedance does not stay at its idle current: the mean current of one emitter rises from 1.0 mA to 1.33 mA at 1 dB compression, and its swing reaches 2.76 mA peak to peak (device bench, tt). The array therefore swings 44 mA rather than 32 mA, and the optimum load is lower than the class-A value. Attempt 2 is the hand calculation that doc/design.md sizes the array with, so it is the one the bench now makes.
