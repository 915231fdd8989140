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

From one `make model-params MODEL_JOBS=2 MODEL_CODES="00 01 10"` run on 2026-12-24 on the extracted layout with the vcc snubbers, with vcc and vddl fed through the supply model of netlist/comla_supply.spice, so every set below comes from the same layout.

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_db | 15.658 | 14.153 | 12.799 | 17.514 | 16.359 |
| asat_v (V) | 1.678 | 1.268 | 1.142 | 2.193 | 1.757 |
| smoothness_p | 0.999 | 1.074 | 1.068 | 0.998 | 1.069 |
| ampm_deg | 2.41 | 0.75 | −1.60 | 13.13 | 2.19 |
| icc_idle_ma | 21.960 | 21.740 | 21.859 | 22.186 | 22.366 |
| icc_rise_ma | 16.25 | 6.37 | 5.26 | 35.58 | 23.01 |
| icc_exponent | 2.290 | 2.192 | 2.083 | 2.350 | 2.252 |

Asat, ampm_deg and icc_rise_ma describe where the curves go at saturation, far beyond the fitted drives, so they are extrapolations and vary a lot between corners. Inside the fitted span the model's phase moves by at most 1.3° (fast_cold) at bo 00 (`make model-sweep`).

## Fitted sets in back-off

Each back-off set is fitted at its own compression drive (4 dBm − S21 of that setting), from the same runs.

bo 01:

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_db | 15.323 | 13.875 | 12.464 | 17.143 | 15.893 |
| asat_v (V) | 1.662 | 1.288 | 1.116 | 1.966 | 1.665 |
| smoothness_p | 0.968 | 1.030 | 1.060 | 0.991 | 1.051 |
| ampm_deg | 5.95 | 3.50 | −0.92 | 16.34 | 3.76 |
| icc_idle_ma | 16.708 | 16.548 | 16.653 | 16.852 | 16.983 |
| icc_rise_ma | 31.00 | 17.86 | 13.20 | 46.44 | 32.16 |
| icc_exponent | 2.313 | 2.440 | 2.370 | 2.282 | 2.190 |

bo 10:

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gain_db | 14.987 | 13.592 | 12.122 | 16.772 | 15.427 |
| asat_v (V) | 1.697 | 1.315 | 1.104 | 2.014 | 1.686 |
| smoothness_p | 0.920 | 0.975 | 1.030 | 0.930 | 1.007 |
| ampm_deg | 5.86 | 4.03 | −1.58 | 16.09 | 1.37 |
| icc_idle_ma | 14.052 | 13.925 | 14.014 | 14.163 | 14.266 |
| icc_rise_ma | 40.18 | 25.15 | 17.40 | 57.83 | 39.60 |
| icc_exponent | 2.194 | 2.338 | 2.289 | 2.148 | 2.079 |

## Agreement with the transistors

The same runs, at the compression drive of each setting (held out of the fit). The bench took 87 to 131 s at one corner and code in that run, with its three transients in parallel on a loaded 8-core host.

| Corner | bo | Available input | Pout, transistors | Pout, model | pout_error_db | Phase error | vcc current error |
|---|---|---|---|---|---|---|---|
| tt | 00 | −11.66 dBm | 3.699 dBm | 3.628 dBm | 0.071 | 0.05° | 0.02% |
| slow_cold | 00 | −10.15 dBm | 3.603 dBm | 3.484 dBm | 0.119 | 0.02° | 0.29% |
| slow_hot | 00 | −8.80 dBm | 3.436 dBm | 3.354 dBm | 0.082 | 0.12° | 0.48% |
| fast_cold | 00 | −13.51 dBm | 3.806 dBm | 3.777 dBm | 0.029 | 0.02° | 0.21% |
| fast_hot | 00 | −12.36 dBm | 3.762 dBm | 3.731 dBm | 0.031 | 0.12° | 0.13% |
| tt | 01 | −11.32 dBm | 3.636 dBm | 3.579 dBm | 0.056 | 0.07° | 0.23% |
| slow_cold | 01 | −9.87 dBm | 3.533 dBm | 3.436 dBm | 0.097 | 0.01° | 0.22% |
| slow_hot | 01 | −8.46 dBm | 3.383 dBm | 3.310 dBm | 0.072 | 0.03° | 0.11% |
| fast_cold | 01 | −13.14 dBm | 3.736 dBm | 3.717 dBm | 0.018 | 0.04° | 0.31% |
| fast_hot | 01 | −11.89 dBm | 3.706 dBm | 3.682 dBm | 0.024 | 0.20° | 0.19% |
| tt | 10 | −10.99 dBm | 3.565 dBm | 3.524 dBm | 0.041 | 0.16° | 0.02% |
| slow_cold | 10 | −9.59 dBm | 3.444 dBm | 3.368 dBm | 0.076 | 0.09° | 0.04% |
| slow_hot | 10 | −8.12 dBm | 3.307 dBm | 3.243 dBm | 0.064 | 0.07° | 0.07% |
| fast_cold | 10 | −12.77 dBm | 3.666 dBm | 3.661 dBm | 0.004 | 0.11° | 0.00% |
| fast_hot | 10 | −11.43 dBm | 3.657 dBm | 3.641 dBm | 0.016 | 0.28° | 0.05% |

The model_agreement row is met at every corner and code, with 0.38 dB to spare at slow_cold, bo 00. The model reads low at the held-out drive at every corner, which is what its soft bend gives between the two fit drives.

The overdrive table in the design notes (`make overdrive`, extracted layout) gives the transistors at 1 dB steps up to 6 dB above the compression drive. Against the run of 2026-12-24 the model stays within 0.11 dB up to 4 dB above the compression drive at tt and within 0.04 dB at fast_cold. Beyond the fitted span it reads high, by 0.20 and 0.49 dB at 5 and 6 dB above at tt and by 0.15 and 0.43 dB at fast_cold, because the transistors saturate harder than the fitted p. Note that the upper fit drive already takes the output collectors to 1.70 V at tt, above the absolute maximum input power of the datasheet, so use the model above the compression drive only for link margins, never for ratings.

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
| tt | −17.66 dBm | 0.51% | −50.9 dBc | 0.53% | −50.7 dBc |
| slow_cold | −16.15 dBm | 0.70% | −48.2 dBc | 0.73% | −48.0 dBc |
| slow_hot | −14.80 dBm | 0.88% | −46.2 dBc | 0.92% | −46.0 dBc |
| fast_cold | −19.51 dBm | 0.33% | −54.5 dBc | 0.35% | −54.3 dBc |
| fast_hot | −18.36 dBm | 0.37% | −53.7 dBc | 0.38% | −53.5 dBc |

The table is for bo 00. The bench at bo 01 and 10 reads 0.44% to 0.94% and 0.49% to 1.04% EVM, and −45.6 to −52.2 dBc and −44.8 to −51.2 dBc ACLR, worst at slow_hot.

The bench figures come from the same `make model-params` run (the evm and regrowth rows, which are reported and gate nothing), and the long records from `make model-spectrum`. Both are the model. Since the model is memoryless and its bend is soft, these figures hold only for a carrier whose bandwidth the amplifier passes flat, and they read the distortion of a soft curve at 6 dB back-off. At 4 dB below the compression drive the transistors read 0.09 to 0.25 dB below S21, of which about 0.08 dB at tt is the integration offset.

![Spectrum at tt](model_spectrum.png)

The plot shows the output of the long record at tt against the input scaled by G, in power per MHz (Welch, 4096-point Hann segments).

## Long records

`make model-sweep` and `make model-spectrum` run the model alone from model/params, in a few seconds and about 40 seconds. The sweep steps the available power from 30 dB below to 10 dB above each corner's compression drive in 0.25 dB steps and writes build/model/sweep.csv, build/model/sweep.txt and doc/model_amam.png. The spectrum writes build/model/spectrum.txt, the tt spectra under build/model/ and doc/model_spectrum.png.

| Corner | Pout at the compression drive | OP1dB | At 1 dB compression, available input | Pout 10 dB above | vcc current 10 dB above |
|---|---|---|---|---|---|
| tt | 3.63 dBm | 7.62 dBm | −7.04 dBm | 11.23 dBm | 28.8 mA |
| slow_cold | 3.48 dBm | 5.93 dBm | −7.23 dBm | 10.12 dBm | 25.6 mA |
| slow_hot | 3.35 dBm | 4.96 dBm | −6.84 dBm | 9.51 dBm | 25.4 mA |
| fast_cold | 3.78 dBm | 9.93 dBm | −6.58 dBm | 12.17 dBm | 32.3 mA |
| fast_hot | 3.73 dBm | 8.71 dBm | −6.65 dBm | 11.61 dBm | 32.2 mA |

The 1 dB points lie 2.0 dB (slow_hot) to 6.9 dB (fast_cold) above the compression drive. At tt and the fast corners they lie outside the fitted span, so they are extrapolations of the soft curve and read high (see the overdrive comparison above). The specification's compression row is judged on the transistors (drive bench), never on these figures.

![AM-AM, AM-PM and supply current](model_amam.png)

## Tests

`make test` runs tests/test_model_fit.py, tests/test_model_icarus.py and tests/test_model_carrier.py in a few seconds. They check that the fit recovers known Rapp, AM-PM and current parameters from synthetic points and refuses points no Rapp curve passes through, that the model in Icarus matches the Python formula to 1e-9 at seven drives (a missing Icarus fails the test), that missing or garbled records and simulation results stop the fit, that EVM is near zero for the undistorted signal and matches a hand calculation for a known compression of each symbol ring, and that ACLR reads a known adjacent tone on either side and separates a clipped signal from a clean one.
