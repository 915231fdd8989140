# Comla

Comla is a two-stage class-A power amplifier for the 60 GHz transmit path of a short-range data-link chip, on IHP SG13G2. A degenerated common-emitter driver of six npn13G2 emitters feeds a common-emitter output array of sixteen emitter units in four groups of four, each unit with its own rppd ballast and cap_cmim coupling capacitor. It runs from a 1.0 V supply (0.95 to 1.05 V) from 0 to 85 C and delivers at least 3 dBm at its 1 dB compression point. The design moves a two-stage 90 nm CMOS amplifier (a cascode driver into a common-source output stage) onto HBTs, by the load-line method of "Power Amplifier Design Methodology" (mmWave class-A PA Design Algorithm). The npn13G2 breaks down near 1.6 V with its base open, so two stacked HBTs no longer fit under the supply and the cascode driver becomes a degenerated common-emitter stage. doc/design.md gives the sizing and what changed from the CMOS design.

```
               vcc                                  vcc
                |                                    |
               Lc1                                  Lc2
                |                                    |
rfin --+--Lb1--[in comla_drv col]---+--Ls1--[in1..4 comla_out col1..4]   out--+-- rfout (50 ohm)
       |        | emit     iref |   (bus coils: base, collector, emitter)      |
      Lp1      Le1          iref1       | emit1..4      iref |                 Lo
       |        |                       Le2               iref2                |
      gnd      gnd                      |                                     gnd
                                       gnd
```

The coils are lumped models with a Q of 15 (netlist/comla_coil.spice) outside the two stage cells, and netlist/comla.spice also holds the output array's base, collector and emitter bus as coils whose values come from the drawn strap lengths. Each driver emitter takes the RF through its own cap_cmim, and the output units' 8 fF coupling capacitors form the series arm of a high-pass interstage with Lc1. Each stage mirrors its bench reference current (iref1, iref2) from reference units placed among its emitters, and an NMOS source follower on the 1.2 V core supply vddl drives the bias line. A clamp holds each iref pin low until a vddl-good detector sees vddl high enough to carry the follower.

## Results

The figures below come from the extracted layout of both stage cells (Magic, with each MOS's parallel fingers merged into one device), simulated with the coils and bus of netlist/comla.spice, from one run of `signoff run signoff/comla.toml` and of `signoff run signoff/comla_core.toml` over the five corners of the specification. Margin is the worst figure against its limit. The last two columns name the netlist and the bench.

| Row | Limit | tt | Worst over the corners | Margin | Source | Bench |
|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 16.17 dB | 13.15 dB (slow_hot) | 3.15 dB | extracted layout | sparam |
| Pout at the drive for 4 dBm linear | at least 3 dBm | 3.70 dBm | 3.44 dBm (slow_hot) | 0.44 dB | extracted layout | drive |
| Peak VCE of any HBT at that drive | at most 1.6 V | 1.47 V | 1.52 V (fast_cold) | 76 mV | extracted layout | drive |
| Worst S11, 57 to 64 GHz | at most −8 dB | −15.8 dB | −11.5 dB (fast_cold) | 3.5 dB | extracted layout | sparam |
| Least Rollett K, 1 to 150 GHz | above 1 | 2.97 | 2.63 (fast_cold) | 1.63 | extracted layout | sparam |
| Largest \|Δ\|, 1 to 150 GHz | below 1 | 0.986 | 0.986 (every corner) | 0.014 | extracted layout | sparam |
| PAE at that drive | at least 6% | 8.35% | 7.98% (slow_hot) | 1.98 points | extracted layout | drive |
| DC power without drive | at most 45 mW | 26.5 mW | tt only | 18.5 mW | extracted layout | idle |
| Tone gain after power-up | at least 10 dB | 16.09 dB | 13.07 dB (slow_hot) | 3.07 dB | extracted layout | func |
| Bias loop overshoot after a 10% step, both stages | at most 20% | 4.5% | 7.8% (fast_cold) | 12.2 points | extracted layout | bias_step |
| Driver bias loop overshoot, driver cell alone | at most 20% | 4.5% | 7.8% (fast_cold) | 12.2 points | extracted layout | driver_bias_step (core) |
| Load-pull optimum against the hand value | within 25% | 5.2% (27.6 against 29.2 ohm) | tt only | 19.8 points | extracted layout | loadpull |
| S21 at 60 GHz, stretch | at least 13 dB | 16.17 dB | tt only | 3.17 dB | extracted layout | sparam |
| Pout at the drive for 6 dBm linear, stretch | at least 5 dBm | 5.54 dBm | tt only | 0.54 dB | extracted layout | drive |
| Output-stage current under mismatch, sigma/mean | reported | 6.1% (16 samples) | tt only | | extracted layout | idle |

The project's own rows, on the same runs:

| Row | Limit | Worst over the corners | Bench |
|---|---|---|---|
| Least Rollett K and largest \|Δ\| with the coil loss in series | above 1, below 1 | 2.56 and 0.784 (fast_cold) | sparam_series |
| Least real part of a group-difference pattern, inputs and collectors | at least 0 | 0.082 ohm and 0.063 ohm | group_modes |
| Group spread 350 ps after a kick, inputs and collectors | at most 0.01 | 3.3e-6 and 8.5e-6 | group_modes |
| OP1dB of the driver times G2 over OP1dB of the output stage | at least 2 | 2.39 (slow_hot only) | interstage |
| Electro-thermal loop gain, driver emitter and output unit | at most 0.5 | 0.144 and 0.144 (fast_hot only) | thermal |
| Peak vcc current during power-up over settled | at most 2 | 1.006 (slow_cold) | func |
| Reference current delivered into each iref pin | at least 99% | 100.02% (slow_cold) | func |
| Highest iref pin | at most 1.6 V | 1.535 V (slow_cold) | idle |
| Settling of the output-stage current after a bo step, controller in the run | at most 14 ns | 11.54 ns (fast_cold) | backoff_step |
| Peak VCE while the controller steps bo under a tone | at most 1.6 V | 1.299 V (fast_cold) | backoff_step |
| Peak iref pin while the controller steps bo | at most 1.6 V | 1.585 V (slow_cold) | backoff_step |

![S-parameters and Rollett K at the five corners](doc/sparam_corners.png)

The plot is made by `make plots` from the sparam bench at the five corners on the extracted layout. Every binding row of the amplifier is met at every corner. The real-number model comla_pa (doc/model.md) is fitted at each corner from the extracted layout, and at the compression drive, which its fit never sees, it agrees with the transistors within 0.13 dB (slow_cold) against the 0.5 dB of the model_agreement row (`make model-params`, one `signoff sim` of the model bench a corner). The back-off controller meets its reset, timing and routing rows on the stock flow (doc/controller.md). In back-off mode (bo = 01 and 10) the output stage runs at 10.7 and 8.0 mA instead of 16.0 mA (idle, tt), and at 6 dB below the compression output power PAE rises from 2.15% to 3.00% at tt (backoff bench, extracted), with at least 97 degrees of margin in the output bias loop (backoff_loop at fast_cold and slow_hot). What is still open stands in signoff/pending. The drawn core's own configuration, signoff/comla_core.toml, reads SIGNOFF PASS. The crossings of the specification's ranges are in doc/crossings.md, and the overdrive and mismatch runs in doc/design.md.

## Set-up

You need the machine's ngspice, xschem, KLayout, Magic, netgen, Icarus Verilog, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with pip, and the sign-off command `signoff`, which the project uses as its sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make results    # install the Python packages, netlist, draw and extract the cells, run every bench at tt and print the table
make test       # run the tests of the measurement scripts
```

Other targets:

| Target | What it does |
|---|---|
| `make signoff` | The whole sign-off of both configurations at every corner (about 15 minutes on 8 cores) |
| `make layout` | Draw both cells (build/layout), extract them with Magic and merge their MOS fingers (build/fingers) |
| `make layout-check` | DRC, LVS and extraction of the drawn cells |
| `make layout-png` | The layout pictures in doc/ |
| `make CORNER=slow_hot results` | The results table at another corner |
| `make crossings` | The short benches at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make mismatch` | 16 fixed-seed mismatch samples of drive at slow_hot and bias_step at fast_cold, outside CI |
| `make overdrive` | Drive from compression to 6 dB above it at tt and fast_cold, for the maximum ratings |
| `make device` | The one-emitter sizing bench at tt and slow_cold |
| `make flow` | Place and route the back-off controller on the stock flow and time it at the slow and fast corners (build/flow) |
| `make model-params` | Fit the real-number model at every corner into model/params (MODEL_JOBS corners at once, three ngspice runs each, MODEL_CODES="01 10" for the back-off sets, MODEL_CORNERS to pick corners) |
| `make model-sweep` | AM-AM, AM-PM and supply current of the model from 30 dB below to 10 dB above the compression drive (doc/model_amam.png) |
| `make model-spectrum` | EVM, ACLR and spectrum of a long pi/2-16QAM record through the model (doc/model_spectrum.png) |

CI runs .ci/run, which installs what it uses, builds from source, runs the tests, runs `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells comla_drv and comla_out |
| layout/ | The layout script of both cells (KLayout PCells) and the picture script |
| netlist/ | Coil model and the two-stage netlist with the drawn bus |
| bench/ | ngspice testbenches, one deck each |
| measure/ | Measurement scripts (S-parameters, drive, device, load-pull, compression, loop gain, back-off) |
| model/ | Real-number model comla_pa, its file bench, the fit bench, the carrier and long-record scripts, and the fitted sets in model/params |
| scripts/ | Results table, finger merge, crossing, mismatch and plot runs |
| rtl/ | Back-off controller comla_ctrl |
| tb/ | Reset test of the controller and its logic bench around the real-number model |
| flow/ | Stock-flow design files, the flow and timing script and its figure reader |
| tests/ | Tests of the measurement and flow scripts, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design notes, review table, crossings, failures, attempts and pictures |
