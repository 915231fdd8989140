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

The coils are lumped models with a Q of 15 (netlist/comla_coil.spice) outside the two stage cells. Each stage has a current-mirror bias whose reference unit is fed from a bench reference current (iref1, iref2) through an NMOS source follower on the 1.2 V core supply vddl.

## Results

The figures below come from the schematic (xschem cells with estimated port wire loads, no layout yet), from the run named in the last column. The typical column is `make results`; the range is over the five corners of `signoff run signoff/comla.toml`.

RESULTS_TABLE

## Set-up

You need the machine's ngspice, xschem, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with pip, and the sign-off command `signoff`, which the project uses as its sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Two commands do the whole set-up on a fresh machine:

```
make results    # install the Python packages, netlist the cells, run every bench at tt and print the table
make test       # run the tests of the measurement scripts
```

Other targets: `make signoff` runs the whole sign-off at every corner (about 15 minutes on 8 cores), `make device` runs the one-emitter sizing bench at tt and slow_cold, and `make CORNER=slow_hot results` prints the table at another corner. CI runs .ci/run, which installs what it uses, builds from source, runs the tests and `signoff run` on each configuration in signoff/, and prints signoff/pending.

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
