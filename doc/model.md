# Comla real-number model

comla_pa (model/comla_pa.sv) stands in for the amplifier in link simulations. It maps the complex envelope at rfin to the complex envelope across the 50 ohm load at rfout with a small-signal gain, Rapp AM-AM compression, an AM-PM term and the vcc supply current. It is memoryless, so it holds no bandwidth, no bias transient and no harmonics. One parameter set is fitted for each corner and bo code from the extracted transistors, and each set is checked against a drive level that the fit never sees.

## Instantiating the model

| Port | Direction | Type | Meaning |
|---|---|---|---|
| bo | input | logic [1:0] | Back-off code (00 full bias, 01 and 10 lower output-stage bias) |
| in_i, in_q | input | real | Envelope of the available wave at rfin, V peak into 50 ohm |
| out_i, out_q | output | real | Envelope across the 50 ohm load at rfout, V peak |
| icc | output | real | vcc supply current, A |

The available input power is Pav = (in_i² + in_q²) / (2 · 50) and the output power Pout = (out_i² + out_q²) / (2 · 50).

| Parameter | Default | Meaning |
|---|---|---|
| PARAM_DIR | "model/params" | Folder of the parameter records, relative to the simulator's working folder |
| CORNER | "tt" | Corner of the set: tt, slow_cold, slow_hot, fast_cold or fast_hot |

```systemverilog
comla_pa #(.PARAM_DIR("model/params"), .CORNER("slow_hot")) pa (
    .bo(bo), .in_i(tx_i), .in_q(tx_q), .out_i(rf_i), .out_q(rf_q), .icc(pa_icc)
);
```

Compile with `iverilog -g2012 model/comla_pa.sv` and your bench. The parameters are untyped, because Icarus 13 cannot pass a string-typed parameter on to an instance. To choose the corner from the command line, give it to your top level, for example `-Pmy_bench.CORNER='"fast_cold"'`, and pass it down.

At time zero the model reads PARAM_DIR/CORNER_bo00.txt, and the records of bo 01 and 10 where they exist. The outputs are 0 until the records are read and while bo is unknown. The code is selected at run time through the bo port. The simulation stops with a fatal error when bo selects a code that has no record at that corner, when bo is 11 (which the controller never drives), or when a record has a missing, repeated or unknown value.

model/comla_pa_tb.sv runs the model over a file of samples, one "bo in_i in_q" line each, and writes "out_i out_q icc" lines (`vvp SIM +in=FILE +out=FILE`). model/icarus.py compiles and runs it from Python.

## Equations

With u = G·|in| / Asat:

```
|out| = G·|in| / (1 + u^(2p))^(1/(2p))
arg(out) = arg(in) + ampm_deg · u^(2p) / (1 + u^(2p))
icc = icc_idle_ma + icc_rise_ma · (|out| / Asat)^icc_exponent      (mA)
```

G = 10^(gain_db/20) is the transducer gain from the available wave to the load, so it includes the input mismatch. Asat is the output amplitude at which the curve saturates, and the smoothness p sets how sharply it bends (large p approaches a hard clip). The phase term turns the output by ampm_deg as the output saturates, with the same bend as the amplitude. The supply current rises from its idle value as the output approaches Asat, so it stays bounded in overdrive.

## How the sets are fitted

The model bench (`signoff sim signoff/comla.toml model --corner C`, model/fit.py) simulates the extracted core with the netlist, bench references and 50 ohm ports of the other benches. At each corner it runs:

1. an operating point and an AC analysis at 60 GHz, which give G (S21) and the idle vcc current;
2. three 15 ns single-tone transients side by side, one ngspice thread each, at 4 dB below, at, and 4 dB above the compression drive (the available power 4 dBm − S21, as in the drive bench).

Each transient is measured as the drive bench does it (measure/drive.py): the fundamental over the last 60 periods, which must agree with the 60 periods before them within 0.05 dB. The vcc current is the mean over the same periods and the phase is that of the fundamental. Asat and p are solved exactly through the two outer drives with G held at S21. ampm_deg and one phase offset common to all drives are fitted through the same two phases, and icc_rise_ma and icc_exponent through their two currents above idle. The bench then runs the model in Icarus at the compression drive, which the fit never saw, and prints the difference from the transistors as pout_error_db (the model_agreement row, at most 0.5 dB at every corner). It also prints phase_error_deg and icc_error_pct at that drive. A failed simulation, a missing or garbled record, or a drive that has not settled stops the bench with an error and no figures.

The records of the drive 4 dB above the compression drive at tt and of the compression drive at slow_hot were plotted and read. The output envelope is steady from the first nanosecond, the vcc current settles within about 0.2 ns of the start of the tone and then drifts with the emitter temperature by 0.21 mA (tt, upper drive) and 0.04 mA (slow_hot) from 1 ns to the end, and the collectors swing without ringing. The upper drive takes the output collectors to 1.71 V peak at tt, and the compression drive at slow_hot to 1.42 V.

`make model-params` runs the bench at every corner (MODEL_JOBS corners at once, 3 by default, each with three ngspice runs) and copies each corner's record to model/params/CORNER_bo00.txt. The records are generated files. Their first lines name the run and the transistor figures that they were fitted from. The bench takes the bo code from `model/fit.py --bo CODE` or from the variable COMLA_BO, and sets the pins with `alter` on vbo1 and vbo0 at that corner's vddl. `make model-params MODEL_CODES="01 10"` writes the back-off sets, and MODEL_CORNERS limits the run to some corners. The model loads the bo 00 set of a corner before any other, so a back-off fit copies the committed model/params/CORNER_bo00.txt beside its own record and stops if there is none.

Note that the transient itself reads below the AC analysis. At tt, with a drive 20 dB below the compression drive, the 0.25 ps step gives 0.084 dB less gain and 1.8° less phase than the AC analysis, and a 0.125 ps step gives 0.023 dB and 0.48° (runs of the bench's drive deck by hand). The error falls with the square of the step, so it is the integration error of the second-order gear method. The fit takes the common phase into its offset, but the gain offset is read as compression. That is why p comes out near 1, a softer bend than the transistors have. The drive bench's figures carry the same offset.

## Fitted sets at bo 00

From one `make model-params MODEL_JOBS=1` run and one `make model-params MODEL_JOBS=1 MODEL_CODES="01 10"` run on the extracted layout with the switched reference units, so every set below comes from the same layout.

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_db | 16.118 | 14.458 | 13.106 | 18.194 | 17.045 |
| asat_v (V) | 1.804 | 1.308 | 1.173 | 2.606 | 1.972 |
| smoothness_p | 0.953 | 1.049 | 1.047 | 0.911 | 0.996 |
| ampm_deg | 0.09 | −0.63 | −2.64 | 10.29 | −0.57 |
| icc_idle_ma | 21.967 | 21.745 | 21.863 | 22.196 | 22.374 |
| icc_rise_ma | 17.54 | 6.16 | 4.94 | 48.55 | 27.11 |
| icc_exponent | 2.272 | 2.151 | 2.027 | 2.342 | 2.242 |

Asat, ampm_deg and icc_rise_ma describe where the curves go at saturation, far beyond the fitted drives, so they are extrapolations and vary a lot between corners. Inside the fitted span the model's phase moves by at most about 1° at bo 00.

## Fitted sets in back-off

Each back-off set is fitted at its own compression drive (4 dBm − S21 of that setting), from the same runs.

bo 01:

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_db | 15.776 | 14.167 | 12.758 | 17.821 | 16.580 |
| asat_v (V) | 1.786 | 1.327 | 1.148 | 2.272 | 1.857 |
| smoothness_p | 0.923 | 1.005 | 1.036 | 0.914 | 0.983 |
| ampm_deg | 3.67 | 1.98 | −2.01 | 14.16 | 1.34 |
| icc_idle_ma | 16.711 | 16.551 | 16.656 | 16.857 | 16.987 |
| icc_rise_ma | 35.12 | 18.66 | 13.62 | 61.13 | 38.33 |
| icc_exponent | 2.302 | 2.427 | 2.352 | 2.271 | 2.176 |

bo 10:

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_db | 15.433 | 13.873 | 12.404 | 17.450 | 16.117 |
| asat_v (V) | 1.845 | 1.365 | 1.147 | 2.361 | 1.903 |
| smoothness_p | 0.874 | 0.947 | 1.000 | 0.857 | 0.939 |
| ampm_deg | 3.41 | 2.37 | −2.75 | 13.63 | −1.61 |
| icc_idle_ma | 14.054 | 13.927 | 14.016 | 14.166 | 14.269 |
| icc_rise_ma | 46.27 | 26.78 | 18.48 | 76.37 | 47.72 |
| icc_exponent | 2.175 | 2.320 | 2.268 | 2.125 | 2.056 |

## Agreement with the transistors

The same runs, at the compression drive of each setting (held out of the fit). The bench takes about 90 to 115 s at one corner, with its three transients in parallel.

| Corner | bo | Available input | Pout, transistors | Pout, model | pout_error_db | Phase error | vcc current error |
|---|---|---|---|---|---|---|---|
| tt | 00 | −12.12 dBm | 3.697 dBm | 3.620 dBm | 0.077 | 0.07° | 0.01% |
| slow_cold | 00 | −10.46 dBm | 3.606 dBm | 3.481 dBm | 0.125 | 0.05° | 0.32% |
| slow_hot | 00 | −9.11 dBm | 3.443 dBm | 3.354 dBm | 0.089 | 0.10° | 0.52% |
| fast_cold | 00 | −14.19 dBm | 3.804 dBm | 3.769 dBm | 0.035 | 0.02° | 0.18% |
| fast_hot | 00 | −13.04 dBm | 3.762 dBm | 3.724 dBm | 0.038 | 0.12° | 0.09% |
| tt | 01 | −11.78 dBm | 3.631 dBm | 3.570 dBm | 0.061 | 0.09° | 0.18% |
| slow_cold | 01 | −10.17 dBm | 3.531 dBm | 3.429 dBm | 0.102 | 0.03° | 0.17% |
| slow_hot | 01 | −8.76 dBm | 3.386 dBm | 3.308 dBm | 0.078 | 0.01° | 0.07% |
| fast_cold | 01 | −13.82 dBm | 3.733 dBm | 3.709 dBm | 0.023 | 0.04° | 0.25% |
| fast_hot | 01 | −12.58 dBm | 3.706 dBm | 3.675 dBm | 0.031 | 0.20° | 0.13% |
| tt | 10 | −11.43 dBm | 3.559 dBm | 3.514 dBm | 0.045 | 0.18° | 0.13% |
| slow_cold | 10 | −9.87 dBm | 3.437 dBm | 3.359 dBm | 0.079 | 0.11° | 0.05% |
| slow_hot | 10 | −8.40 dBm | 3.308 dBm | 3.241 dBm | 0.067 | 0.08° | 0.01% |
| fast_cold | 10 | −13.45 dBm | 3.664 dBm | 3.656 dBm | 0.008 | 0.12° | 0.13% |
| fast_hot | 10 | −12.12 dBm | 3.659 dBm | 3.637 dBm | 0.022 | 0.29° | 0.16% |

The model_agreement row is met at every corner and code, with 0.37 dB to spare at slow_cold, bo 00. The model reads low at the held-out drive at every corner, which is what its soft bend gives between the two fit drives.

The overdrive table in the design notes (`make overdrive`, extracted layout) gives the transistors at 1 dB steps up to 6 dB above the compression drive. Against it the model stays within 0.12 dB up to 4 dB above the compression drive at tt and within 0.05 dB at fast_cold. Beyond the fitted span it reads high, by 0.21 and 0.52 dB at 5 and 6 dB above at tt and by 0.17 and 0.46 dB at fast_cold, because the transistors saturate harder than the fitted p. Note that the upper fit drive already takes the output collectors to 1.71 V at tt, above the absolute maximum input power of the datasheet, so use the model above the compression drive only for link margins, never for ratings.

## Modulated carrier

The bench also runs a single-carrier pi/2-16QAM signal of the IEEE 802.11ad single-carrier PHY through the model at each corner, at an average available power 6 dB below the compression drive.

| Setting | Value |
|---|---|
| Symbol rate | 1.76 Gsym/s |
| Constellation | Gray 16QAM scaled by 1/√10, turned by π/2 from each symbol to the next |
| Shaping | Root-raised cosine, roll-off 0.25, 32 symbols long |
| Samples | 8 a symbol (14.08 GS/s), one periodic record, filtered circularly |
| Record | 2048 symbols from seed 60 in the bench, 65536 in `make model-spectrum` |

EVM is the RMS error vector over the RMS symbol after the matched filter, at the symbol instants, once the best complex gain is taken out. ACLR is the power in the worse adjacent channel, 2.16 GHz away, over that in the main channel, each integrated over one symbol rate (1.76 GHz). The undistorted signal gives 0.03% and −65.6 dBc by itself, from the length of the filter.

| Corner | Average input | EVM, bench | ACLR, bench | EVM, long record | ACLR, long record |
|---|---|---|---|---|---|
| tt | −18.12 dBm | 0.52% | −50.8 dBc | 0.54% | −50.6 dBc |
| slow_cold | −16.46 dBm | 0.71% | −48.1 dBc | 0.73% | −47.9 dBc |
| slow_hot | −15.11 dBm | 0.88% | −46.2 dBc | 0.92% | −46.0 dBc |
| fast_cold | −20.19 dBm | 0.33% | −54.5 dBc | 0.34% | −54.4 dBc |
| fast_hot | −19.04 dBm | 0.38% | −53.5 dBc | 0.39% | −53.3 dBc |

The table is for bo 00. The bench at bo 01 and 10 reads 0.43% to 0.95% and 0.49% to 1.04% EVM, and −45.6 to −52.3 dBc and −44.7 to −51.1 dBc ACLR, worst at slow_hot.

The bench figures come from the same `make model-params` run (the evm and regrowth rows, which are reported and gate nothing), and the long records from `make model-spectrum`. Both are the model. Since the model is memoryless and its bend is soft, these figures hold only for a carrier whose bandwidth the amplifier passes flat, and they read the distortion of a soft curve at 6 dB back-off. At 4 dB below the compression drive the transistors read 0.10 to 0.26 dB below S21, of which about 0.08 dB at tt is the integration offset.

![Spectrum at tt](model_spectrum.png)

The plot shows the output of the long record at tt against the input scaled by G, in power per MHz (Welch, 4096-point Hann segments).

## Long records

`make model-sweep` and `make model-spectrum` run the model alone from model/params, in a few seconds and about 40 seconds. The sweep steps the available power from 30 dB below to 10 dB above each corner's compression drive in 0.25 dB steps and writes build/model/sweep.csv, build/model/sweep.txt and doc/model_amam.png. The spectrum writes build/model/spectrum.txt, the tt spectra under build/model/ and doc/model_spectrum.png.

| Corner | Pout at the compression drive | OP1dB | At 1 dB compression, available input | Pout 10 dB above | vcc current 10 dB above |
|---|---|---|---|---|---|
| tt | 3.62 dBm | 7.73 dBm | −7.39 dBm | 11.37 dBm | 28.5 mA |
| slow_cold | 3.48 dBm | 5.96 dBm | −7.50 dBm | 10.21 dBm | 25.4 mA |
| slow_hot | 3.35 dBm | 5.00 dBm | −7.11 dBm | 9.62 dBm | 25.1 mA |
| fast_cold | 3.77 dBm | 10.39 dBm | −6.81 dBm | 12.38 dBm | 32.0 mA |
| fast_hot | 3.72 dBm | 8.98 dBm | −7.06 dBm | 11.82 dBm | 31.8 mA |

The 1 dB points lie 2.0 dB (slow_hot) to 7.4 dB (fast_cold) above the compression drive. At tt and the fast corners they lie outside the fitted span, so they are extrapolations of the soft curve and read high (see the overdrive comparison above). The specification's compression row is judged on the transistors (drive bench), never on these figures.

![AM-AM, AM-PM and supply current](model_amam.png)

## Tests

`make test` runs tests/test_model_fit.py, tests/test_model_icarus.py and tests/test_model_carrier.py in a few seconds. They check that the fit recovers known Rapp, AM-PM and current parameters from synthetic points and refuses points no Rapp curve passes through, that the model in Icarus matches the Python formula to 1e-9 at seven drives (a missing Icarus fails the test), that missing or garbled records and simulation results stop the fit, that EVM is near zero for the undistorted signal and matches a hand calculation for a known compression of each symbol ring, and that ACLR reads a known adjacent tone on either side and separates a clipped signal from a clean one.
