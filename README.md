# Comla

Comla is a two-stage class-A power amplifier for the 60 GHz transmit path of a short-range data-link chip, on IHP SG13G2. A degenerated common-emitter driver of six npn13G2 emitters feeds a common-emitter output array of sixteen emitter units, each with its own rppd ballast and cap_cmim coupling capacitor. It runs from a 1.0 V supply (0.95 to 1.05 V) from 0 to 85 C and delivers at least 3 dBm at its 1 dB compression point. The design moves a two-stage 90 nm CMOS amplifier (a cascode driver into a common-source output stage) onto HBTs, by the load-line method of "Power Amplifier Design Methodology" (mmWave class-A PA Design Algorithm). The npn13G2 breaks down near 1.6 V with its base open, so two stacked HBTs no longer fit under the supply and the cascode driver becomes a degenerated common-emitter stage. doc/design.md gives the sizing and what changed from the CMOS design.

```
             vcc                                 vcc
              |                                   |
             Lc1                                 Lc2
              |                                   |
rfin --Lb1--[in comla_drv col]---+--Ls1--[in comla_out col]     out--+-- rfout (50 ohm)
              | emit     iref |                    | emit     iref |      |
             Le1           iref1                  Le2          iref2    Lo
              |                                   |                     |
             gnd                                 gnd                   gnd
```

The coils are lumped models with a Q of 15 (netlist/comla_coil.spice) outside the two stage cells. Each stage mirrors its bench reference current (iref1, iref2) from a reference unit in its array, and an NMOS source follower on the 1.2 V core supply vddl drives the bias line.

## Results

The figures below come from the schematic (xschem cells with estimated port wire loads, no layout yet), from one run of `signoff run signoff/comla.toml` over the five corners of the specification. The last column names the bench.

| Row | Limit | tt | Worst over the corners | Bench |
|---|---|---|---|---|
| S21 at 60 GHz | at least 10 dB | 16.6 dB | 12.5 dB (slow_hot) | sparam |
| Pout at the drive for 4 dBm linear | at least 3 dBm | 3.55 dBm | 3.10 dBm (slow_hot) | drive |
| Peak VCE of any HBT at that drive | at most 1.6 V | 1.39 V | 1.45 V (fast_cold) | drive |
| Worst S11, 57 to 64 GHz | at most −8 dB | −11.1 dB | −9.3 dB (fast_hot) | sparam |
| Least Rollett K, 1 to 150 GHz | above 1 | 2.02 | 1.79 (fast_cold) | sparam |
| Largest \|Δ\|, 1 to 150 GHz | below 1 | 0.930 | 0.933 (fast_hot) | sparam |
| PAE at that drive | at least 6% | 8.3% | 7.5% (slow_hot) | drive |
| DC power without drive | at most 45 mW | 24.8 mW | tt only | idle |
| Tone gain after power-up | at least 10 dB | 16.5 dB | 12.2 dB (slow_hot) | func |
| Bias loop overshoot after a 10% step | at most 20% | 5.7% | 10.7% (fast_cold) | bias_step |
| Load-pull optimum against the hand value | within 25% | 0.8% (25.6 against 25.8 ohm) | tt only | loadpull |
| S21 at 60 GHz, stretch | at least 13 dB | 16.6 dB | tt only | sparam |
| Pout at the drive for 6 dBm linear, stretch | at least 5 dBm | 5.33 dBm | tt only | drive |
| Output-stage current under mismatch, sigma/mean | reported | 10.8% (16 samples) | tt only | idle |

![S-parameters and Rollett K at tt](doc/sparam_tt.png)

The plot is made by `make plots` from the sparam bench at tt on the schematic. Every binding row above is met on the schematic. The model, the back-off controller and the layout are not built yet, so their rows stand in signoff/pending and the sign-off reads SIGNOFF OPEN.

## Set-up

You need the machine's ngspice, xschem, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with pip, and the sign-off command `signoff`, which the project uses as its sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make results    # install the Python packages, netlist the cells, run every bench at tt and print the table
make test       # run the tests of the measurement scripts
```

Other targets: `make signoff` runs the whole sign-off at every corner (about 8 minutes on 8 cores), `make device` runs the one-emitter sizing bench at tt and slow_cold, and `make CORNER=slow_hot results` prints the table at another corner. CI runs .ci/run, which installs what it uses, builds from source, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells comla_drv and comla_out |
| netlist/ | Coil model and the two-stage netlist |
| bench/ | ngspice testbenches, one deck each |
| measure/ | Measurement scripts (S-parameters, drive, device, load-pull, compression) |
| tests/ | Tests of the measurement scripts, with their inputs in tests/cases/ |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design notes, review table, failures and attempts |
