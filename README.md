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

The coils are lumped models with a Q of 15 (netlist/comla_coil.spice) outside the two stage cells, and netlist/comla.spice also holds the output array's base, collector and emitter bus as coils whose values come from the drawn strap lengths. Each driver emitter takes the RF through its own cap_cmim, and the output units' 8 fF coupling capacitors form the series arm of a high-pass interstage with Lc1. Each stage mirrors its bench reference current (iref1, iref2) from reference units placed among its emitters, and an NMOS source follower on the 1.2 V core supply vddl drives the bias line. A clamp holds each iref pin low until a vddl-good detector sees vddl high enough to carry the follower. Every bench feeds vcc and vddl through a model of bond wire and pad (netlist/comla_supply.spice), and each cell damps the resonance of that wire with its vcc decoupling by an RC snubber, grounded by metal as the decoupling is.

## Results

The datasheet, doc/datasheet.md, is the user guide to the amplifier. It holds the ports, the operating conditions and the absolute maximum ratings, every row of the specification and of the project with its limit, its worst figure and corner and the run that made it, and the main curves. Every figure there comes from the extracted layout of both stage cells (Magic, with each MOS's parallel fingers merged into one device) with the coils and bus of netlist/comla.spice, unless it is marked as the model's.

| Document or plot | Contents |
|---|---|
| [doc/datasheet.md](doc/datasheet.md) | Ports, operating conditions, maximum ratings, the results table, the curves and what changed from the 90 nm CMOS design |
| [doc/sparam_corners.png](doc/sparam_corners.png) | S21, S11 and Rollett K at the five corners (sparam) |
| [doc/drive_curves.png](doc/drive_curves.png) | Pout, gain and PAE against input power at tt, slow_hot and fast_cold, with the model (sweep) |
| [doc/loadpull.png](doc/loadpull.png) | OP1dB of the output stage against its load at tt (loadpull) |
| [doc/backoff_pae.png](doc/backoff_pae.png) | PAE against output power in each back-off code at tt, with the model (backoff) |
| [doc/layout_comla_drv.png](doc/layout_comla_drv.png), [doc/layout_comla_out.png](doc/layout_comla_out.png) | The drawn stage cells |
| [doc/design.md](doc/design.md) | Sizing, bias loop, back-off mode, layout and the runs behind each figure |
| [doc/model.md](doc/model.md) | The real-number model comla_pa, its fit and its agreement with the transistors |
| [doc/controller.md](doc/controller.md) | The back-off controller comla_ctrl, its flow, reset test, logic bench and the mode change on transistors |
| [doc/crossings.md](doc/crossings.md) | The short benches at the crossings of the specification's ranges |
| [doc/failures.md](doc/failures.md) | Design failures met on the way, with their causes and fixes |

`make plots` draws the plots from fresh runs.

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
| `make signoff` | The whole sign-off of both configurations at every corner (28 to 60 minutes on 8 cores) |
| `make layout` | Draw both cells (build/layout), extract them with Magic and merge their MOS fingers (build/fingers) |
| `make layout-check` | DRC, LVS and extraction of the drawn cells, and the check that every substrate tie's metal reaches gnd by metal (layout/ground_check.py) |
| `make layout-png` | The layout pictures in doc/ |
| `make CORNER=slow_hot results` | The results table at another corner |
| `make crossings` | The short benches at the crossings of the ranges, outside CI (doc/crossings.md) |
| `make mismatch` | 16 fixed-seed mismatch samples of drive at slow_hot and bias_step at fast_cold, outside CI |
| `make overdrive` | Drive from compression to 6 dB above it at tt and fast_cold, for the maximum ratings (it fails at tt at present: doc/design.md, Overdrive and maximum ratings) |
| `make device` | The one-emitter sizing bench at tt and slow_cold |
| `make flow` | Place and route the back-off controller on the stock flow and time it at the slow and fast corners (build/flow) |
| `make model-params` | Fit the real-number model at every corner into model/params (MODEL_JOBS corners at once, three ngspice runs each, MODEL_CODES="01 10" for the back-off sets, MODEL_CORNERS to pick corners) |
| `make plots` | The datasheet's plots in doc/ from fresh runs: S-parameters at five corners, the drive sweep at three with the model, load-pull and back-off PAE at tt, and the layouts (25 minutes on 8 cores on 2026-12-24, beside other runs) |
| `make model-sweep` | AM-AM, AM-PM and supply current of the model from 30 dB below to 10 dB above the compression drive (doc/model_amam.png) |
| `make model-spectrum` | EVM, ACLR and spectrum of a long pi/2-16QAM record through the model (doc/model_spectrum.png) |

CI runs .ci/run, which installs what it uses, builds from source, runs the tests, runs `signoff run` on each configuration in signoff/ side by side, and prints signoff/pending. A clean-clone run took 37 minutes on 8 cores on 2026-12-23, of which 34 were the amplifier's sign-off. An earlier run the same day, on an 8-core host where every bench ran about twice as long, took 66 minutes, of which 60 were the amplifier's sign-off, and the CI service's run of the same design took 75 minutes. All are above the 25 minutes aimed at. On the slower host the mode-change bench took 23 to 25 minutes a corner and the load-pull bench 27, so both configurations double every bench's time-out (patience = 2). On the faster host the longest jobs are the mode-change bench (about 13 minutes a corner, one transient of 82 ns with the controller in Icarus), the back-off bench (8 minutes a corner), the func bench (7 to 9 minutes a corner) and the load-pull bench, which both configurations run at tt (13 minutes each). A coarser time step does not shorten the mode-change run, because ngspice's own step control sets the step there (a hand run at fast_cold with a 0.5 ps limit took 12.9 minutes, as the 0.25 ps run does).

## Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells comla_drv and comla_out |
| layout/ | The layout script of both cells (KLayout PCells) and the picture script |
| netlist/ | Coil model, supply model and the two-stage netlist with the drawn bus |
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
