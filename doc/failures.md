# Design failures

Each entry is a failure met while the design was built, with its cause and the fix that is in the design now.

## First-cut amplifier oscillated near 20 GHz

The first hand-sized cut (14 output units with 96 fF coupling capacitors, a 150 pH collector feed on the driver and no resistive loading) gave 16 dB of S21 at 60 GHz but 39 dB at 22 GHz, Rollett K of −1.5 at 17 GHz and S11 above 0 dB at 20 GHz. In the drive bench its collectors swung to 2.5 V. The cause was a series resonance of the interstage coil Ls1 with the 1.3 pF of coupling capacitance near 16 GHz, where the HBT current gain is three times its 60 GHz value, together with inductive collector loads that turn the collector-base capacitance into a negative input resistance. The fix makes the interstage high-pass: small coupling capacitors in each output unit, an rppd in series with each output base, an rppd across the driver's collector feed, and a smaller driver feed coil. The passive values were then searched with the S-parameter bench at slow_hot and fast_cold together.

## Amplifier compressed early at the slow corners

With 14 output units the drive bench gave 2.77 dBm at slow_hot and 3.00 dBm at slow_cold, against the 3 dBm of the op1db row. The output collector still had 0.1 V of headroom above the knee (lowest VCE 0.56 V), so a current swing ran out before the voltage swing. The fix was 16 output units and a new search of the passives, which gave 3.1 dBm at slow_hot. The interstage bench, written afterwards, shows that the swing which runs out is the driver's, because the interstage presents only about 16 ohm at the driver collector. The margin at slow_hot is therefore small, and doc/design.md says how the next pass moves the cascade split back.

## Reference pin above its compliance at slow_cold

With a 10 um bias follower the iref pins sat at 1.65 V at slow_cold, above the 1.6 V compliance of the reference source. The follower's source sits at the bias line (about 0.95 V), so body effect raises its threshold. The fix is a 40 um follower running at half the current, which brings the pin to 1.53 V at slow_cold.

## Bias loop rang after a reference step

With a 0.6 pF capacitor on the iref node the bias_step bench gave 47% overshoot. The loop crosses unity gain where the reference transconductance meets that capacitor (about 10 GHz), above the pole of the reference base behind its 3 kohm ballast (about 2.6 GHz). The fix is a 5.4 pF capacitor, which brings the crossing near 1 GHz and the worst overshoot to 5% at tt.

## Power-up failed at the standing bias

The func bench first started from a 5% standing bias with ideal reference current sources, and ngspice could not find the operating point. At that bias vddl is 60 mV, so the followers are off, the reference units get no base current, and nothing sinks the reference current at the iref pins. The fix gives each bench reference 100 kohm of source resistance, as a real current source has. The iref pins then sit at a defined voltage during the standing bias, and the transient starts from a valid operating point.

## Load-pull hand value assumed a class-A swing of 2 Idc

The first loadpull run put the hand value at 35.6 ohm against a swept optimum of 25.6 ohm, 28% apart. The hand value took Ipp as twice the idle current, but an HBT driven from a low impedance raises its mean current with drive and swings 2.76 times its idle current at 1 dB compression. The fix takes Ipp from a one-emitter load line run inside the bench, scaled by the 16 units, which is how the array was sized (doc/attempts/loadpull.md).

## Power-up surge with a compliant reference

Once the bench references were given a real compliance (a current source fed from a 1.8 V rail), the func bench at tt showed both iref pins resting at the rail while vddl was down, in both ramp orders, since the 5% standing reference alone charges them. When vddl came up, the followers lifted both bias lines to about 1.08 V, and vcc drew 85 to 88 mA against 22 mA settled. The cause is that nothing sinks the reference current while vddl is down. The fix is the power-down clamp of each stage (MPC, MNC and one MC per reference unit), which sinks the reference while vddl is down and holds the pin near 1.0 V. The peak is now within 0.2% of the settled current at every corner (func, references ramped before and after vddl).

## A bleed resistor did not stop the surge

A 5 kohm rppd from the iref pin to the bias line was tried first. With the references ramped 10 ns before vddl, the func bench at tt still showed a peak of 4.2 times the settled vcc current. While vddl is held low, the follower conducts in reverse into vddl and holds the bias line near vddl, so the bleed current flows into vddl and the pin still charges to the rail. The bleed also took 60 uA (6%) from the reference unit in normal operation. It was replaced by the clamp above.

## Mirror ratio off at fast_hot

With the 500 ohm rppd from the iref pin to the reference collector and two output reference units, the output-stage current was 5.3% above 16:2 of the reference at fast_hot and 1.1% below it at slow_cold (idle). A fixed drop cannot follow the array's collector voltage, which moves with vcc while the pin moves with the bias line. A 400 um diode-connected sg13_lv_nmos in place of the resistor, with the 40 um follower, still left 3.5% at fast_hot, because it held the reference collector at the bias line (0.82 V) against 1.05 V on the array. The fix keeps the diode, at 300 um per unit, and shrinks the follower to 5 um, so that the follower's VGS exceeds the diode's by 0.1 to 0.2 V. The output stage is now within 1.7% of its ratio at every corner, and the pins sit about 0.13 V higher (1.67 V at slow_cold), so the bench reference rail is 2.0 V.

## Driver reference ballast too small

The driver's reference ballast was 3.12 kohm, equal to an output unit's, while each driver emitter sees six times its 638 ohm RB. At the same reference collector voltage the driver ratio sat 1.4 to 2.0% below the output stage's (idle at tt, slow_cold and fast_hot). RBR of the driver is now 3.8 kohm.

## PAE below 6% at slow_hot with the second output reference unit

With two output reference units and the higher pins, the drive bench at slow_hot gives 5.80% PAE against 6.08% before the change, below the 6% row. The DC power at that drive rose by 1.9 mW (1.6 mW for the second unit at its pin, 0.3 mW for the higher pins). No fix is in the bias loop. The op1db row at slow_hot is missed with and without the change (2.69 dBm and 2.64 dBm).

## Output array bus cost 3 dB and centred the band low

Splitting the output array into four groups with a base, collector and emitter bus of 16 pH trunks and 6 pH branches cut S21 at 60 GHz to 10.0 dB at slow_hot, with the peak 3 to 4 dB higher near 50 GHz. The emitter bus alone puts about 9.5 pH in series with the array emitters, which degenerates the output stage. The fix re-tuned every passive on a linear model of the amplifier and confirmed it with the benches: Le2 went from 5 pH to 1 pH, and the input match and interstage were rebuilt. S21 at slow_hot is 14.2 dB and the tt peak lies within 0.73 dB of the 60 GHz value.

## Driver compressed before the output array

With 16 ohm at the driver collector the driver ran out of current first. With the loads taken with the loading stage biased off, the interstage bench put OP1dB,1·G2/OP1dB,2 at 0.35 at slow_hot. The cause was a low-pass interstage whose small coupling capacitors and 38 ohm base resistors kept the array input at a few ohms, with a 411 ohm shunt across the driver feed. The fix is a high-pass L section: the driver feed coil as the shunt arm (44 pH), the unit coupling capacitors as the series arm (8.0 fF), and no shunt resistor or capacitor at the driver collector. The ratio is 2.15 at slow_hot and the driver load is 51 ohm.

## Pout at slow_hot stayed 0.02 dB under 3.5 dBm

The drive bench gives 3.48 dBm at the 4 dBm-linear drive at slow_hot. The array then works at 75% of its class-A limit, and eight sets of passives with output loads from 20 to 36 ohm, and a lower driver ballast, moved the figure by no more than 0.05 dB. The design keeps the set with the most gain margin. The 3 dBm row is met by 0.48 dB, and the remaining 0.02 dB is listed as an open point in doc/design.md.

## Load-pull post failed on the extracted output stage

On the first drawn output stage the load-pull post stopped with "the emitter on 840 ohm compresses by 1 dB below its second drive level". The emitter beside the array is loaded with the array's load times the unit count, the array's idle current over the emitter's, and it was driven in fixed steps from 90 mV whatever its load. That drawing had one reference unit where the schematic and the bench reference have two, so the one unit took the whole 2 mA and the array idled above its 16 mA. Only a unit count of 27.7 (on the 30.3 ohm step) or 18.1 (on the 46.4 ohm step) puts 840 ohm on the emitter, against 16.1 on the redrawn cell. That drawing was not simulated again, so the count is read from the message. On such a load the emitter's swing runs out below 90 mV. The fix is in both places: the redrawn output stage has both reference units and idles at 16.1 mA (loadpull, tt, extracted), and the bench now sets the emitter's drive steps from its own small-signal gain and idle current on each load, the way it sets the array's (doc/attempts/loadpull.md).

## Bias section layout failed DRC and LVS on the first pass

The first drawing of the new bias section had three faults. The kit's latch-up rule (LU.a) wants every part of a PMOS within 20 um of a well tie, and the MD rows, 66 um long with one tie at their end, broke it. The well tie at the corner of the MD well left a buried-layer sliver under 1 um (NBL.a). RZ grounded through its own substrate tie counted as open in LVS, because a resistor fed only through the substrate is open. The fix puts a full-height ntap in every gap between MD blocks, keeps the well 1 um past every tie, and takes RZ to the ground track on metal.

## Reference collectors 0.23 V low with wide MD fingers

MD was first drawn with wider fingers than the schematic's (20 um, then 60 um, against 240 fingers of 10 um), to keep the extracted core small, since Magic extracts every finger as its own transistor. LVS compares only the total width and matched. On the extracted cells with 60 um fingers the reference collectors sat at 0.77 V against 1.05 V on the array at fast_cold (idle, extracted), and the output stage ran 5.3% above its 16:2 ratio (3.1% at tt), against 1.00 V and +0.8% on the schematic (idle, fast_cold, schematic). The cause is the kit's PMOS model, whose source-gate voltage at 1 mA depends strongly on the finger width: one sg13_lv_pmos of 2400 um reads 0.343 V at ff and 0 C with 240 fingers and 0.578 V with 40 fingers (a hand-run operating point). MD is now drawn at the schematic's 10 um fingers, 240 a diode.

## iref pins over the thin-oxide limit at slow_cold

With a 5 um follower and 300 um NMOS collector diodes, the idle bench at slow_cold put the iref pins at 1.645 V and 1.672 V on the schematic. The follower's gate and the diodes' drains sit on the pin, and sg13_lv_nmos allows 1.6 V from gate or drain to bulk. The follower ran at a high current density, and body effect raised its threshold further. The fix is a 40 um follower and a 2400 um sg13_lv_pmos diode per reference unit with its body on the pin, which bring the highest pin to 1.535 V there (idle, slow_cold, schematic) and add the row iref_pin (at most 1.6 V).

## Clamp let go while vddl paused part-way

The first power-down clamp was an inverter of vddl supplied from the pin, so it released the pin once vddl passed about half the pin voltage. A vddl that stopped between about 0.45 V and 0.9 V would then have left the followers to carry the bias from a supply that could not, with the pin free to rise to the source's compliance. The fix holds the clamp with RPU until a vddl-good detector trips at 0.73 vddl against one VBE, at 1.04 to 1.06 V of vddl at slow_cold. The func bench now also holds vddl at 0.7 V for 10 ns, and its peak vcc current stays within 1.001 of the settled value (func, tt, schematic).

## Extracted runs too slow for CI

The extracted core came out of Magic with every MOS finger as its own device, 724 of them for the three 2400 um collector diodes alone. One drive run at tt took about 24 minutes, and the sign-off would have run far past its 20 minutes. The matrix factorisation took three quarters of the time. The fix solves with KLU and merges each set of parallel fingers of the extracted netlist into one device with ng fingers, as the schematic has it (scripts/fingers.py, run by make layout). The drive run at tt then takes about 2.3 minutes, and the idle bench at tt gives the same array current on both netlists (15.96 mA).

## Power-up read as a surge at slow_cold

The crossing runs on the extracted core gave a peak over settled vcc current of 2.55 at slow_cold with a 1.05 V supply, and 2.49 at slow_cold from zero, both in the power-up with vddl paused at 0.7 V. The waveforms showed no surge. vddl ends at 1.08 V, the bottom of its range, only 20 to 40 mV above the trip of the vddl-good detectors at 0 C on the slow corner, so their outputs rose over about 12 ns, and the stages reached their current about 15 ns after vddl. The bench took the settled current 12 ns after the ramp, while the current was still rising. The fix is in the bench: the paused power-up runs 40 ns past the ramp and takes the lower of two 2 ns windows as settled. It reads 1.001 and 1.006 there now (func crossings, extracted). The slow start itself is left in the design and noted in doc/design.md.

## Controller setup missed at 1 GHz on the slow corner

The first controller compared the target with bo, checked a binary settle counter and chose the next code in one cycle, with burst and level used straight from the ports. On the stock flow its worst setup slack was −0.37 ns at the slow corner (1.08 V, 125 C), from burst through four gates to bo[1], and −0.30 ns between registers. The slow library leaves room for only about two gates between registers at 1 GHz. The fix samples the inputs in registers, registers the comparison and the step decision, and replaces the counter with a shift register whose first bit is the only one the step drives. The worst setup slack is now +0.049 ns (flow, slow corner, routed layout). A request now reaches bo four clock cycles after it is sampled.

## Back-off switches too narrow for the bias-section wiring

The first drawing of the back-off section had 1 um pull-downs and decoder NMOS at 0.13 um length. The layout check failed on Metal2 spacing, five times. A device whose Activ is under 1.9 um tall reaches its tracks through two Metal2 leads from its diffusion stripes, and at 0.13 um length the stripes stand so close that the leads come within 0.11 um. The fix draws every pull-down and every decoder transistor 2 um wide, tall enough for the Metal2 bars that the wider devices use.

## Buried-layer width at the switches' well tie

The well tie of the switches on the bias line was first placed 0.5 um left of the switches, near the bottom of their Activ. The layout check failed on the minimum width of the derived buried layer beside the tie. The fix places the tie 3 um left of the switches at their mid-height, as the tie of MPC is placed.

## Metal3 notch between two ground risers

Once the bias section grew longer, the ground riser of the RZ beside the second CI landed 0.09 um from the ground riser of a decoder NMOS. Both are ground, and the script's clash check ignored shapes of the riser's own net, so the layout check found the notch (Metal3 space). The fix moves RZ left until its riser keeps clear of every net's Metal3, its own included. The driver cell is drawn the same as before.

## Controller clocked twice in the mode-change bench

In the first co-simulation of the controller in ngspice, bo stepped every 4 ns with a wait of 8 cycles. The clock reached Icarus through an adc_bridge whose in_low and in_high were 30% and 70% of vddl, and the bridge reads a voltage between them as unknown. Each 50 ps clock edge therefore passed through x, and Verilog takes both 0 to x and x to 1 as rising edges, so every clock edge clocked the controller twice. The fix gives the input bridges one threshold, half of vddl, for both in_low and in_high. The steps are now exactly SETTLE_CYCLES apart (wait_ns of backoff_step).

## Mode-change transient ran without its controller

The first mode-change bench was one deck that ran the AC analysis for the drive level and then the transient. The transient printed "mismatched XSPICE/co-simulator input counts: 5/0" and ran with the controller's outputs stuck. Icarus's simulation library runs only once in a process, and the operating point of the AC analysis had already used it. The fix makes backoff_step a command bench that runs the AC analysis in its own ngspice process with bo held at 00, and the transient in a second one. The script also treats that warning as an error.

## Mode-change settling read against a current still drifting

The first mode-change bench took the final current of each step from the last nanosecond before the next step. On the way down, 01 is held only for the controller's wait, and a slow thermal tail was still running there. At fast_cold the current read 11.38 mA after 12 ns, against 11.13 mA after 40 ns (a hand run of the bench with 01 held for 40 ns) and 11.13 mA at the end of the way back. Measured against its own end, the step read 3.5 ns, although the current was still about 5% of the step away from its final value, and outside the 5% band, when the next step came, so the wait of 12 cycles was too short. A longest-hold rule was tried next, with 01 held 20 ns at the end of the run, but that hold also comes from above and read 11.20 mA. The fix takes the final current of each code from its last hold, which for 01 is the way back, where the current comes from below and settles within about 3 ns, and makes the bench fail when the current of a step is still outside its band at the next step. The controller's wait is now 14 cycles.

## vcc rang against its bond wire at power-up

Once every bench fed vcc and vddl through the supply model of netlist/comla_supply.spice (a 1 nH bond wire, 0.1 ohm and a 60 fF pad), a power-up transient at tt showed vcc ringing by about ±70 mV near 2.2 GHz for 10 ns after its 1 ns ramp, while the stages were still off. The bond wire resonates with the two CD decoupling capacitors (about 2.4 pF each), and with the stages off nothing damps the resonance. An AC run of the whole amplifier with the references off put the peak impedance at the vcc pin at 1.09 kohm, a Q near 80. With the stages biased it was 13.6 ohm. The fix is an RC snubber in each cell, CSN in series with RSN from vcc to gnd, which brings the peak to about 20 ohm with the stages off. vcc then overshoots once and settles within about 3 ns (a hand run of the power-up at tt, the snubber as ideal elements, before it was drawn).

## vcc decoupling grounded only through the substrate

CD's bottom plate in both cells was tied to a substrate tie beside it and to no ground metal. Extraction and LVS join the substrate to gnd, so the cells matched and simulated as decoupled, although at 60 GHz the plate would float on the substrate's resistance. The fix grounds CD and the new snubber by metal to each cell's gnd rail, and layout/ground_check.py, run by `make layout-check` and by tests/test_ground_check.py, fails on any metal net that reaches a substrate tie without reaching gnd by metal.

## make results stopped on a fresh clone

`make results` on a fresh clone with an empty HOME stopped after the benches had run with "results: func did not print gain_db". scripts/results.py read the figures from the summary line that `signoff sim` prints, which stops after a bench's first figures. The fix runs each bench into its own folder under build/results and reads every figure from the run's logs.

## Script time-outs near the bench's run time

On an 8-core host where CI took 66 minutes, the mode-change transient ran 1355 to 1488 s against the 1500 s after which measure/backoff_step.py stopped ngspice, and the load-pull bench took 27 of its 30 minutes. The scripts' own wall-clock limits were removed, so the bench's minutes in the sign-off configuration bound each run, and both configurations double those minutes.

## vddl rings against its bond wire at power-up

Not mended. Hand runs of the CI decks on 2026-12-23 with the supply pins saved (func at tt, extracted) showed vddl at its pin ringing at about 7 GHz after its 1 ns power-up ramp: it peaked at 1.225 V, 25 mV over its 1.2 V, and settled to within 2 mV about 2.5 ns after the ramp. The 1 nH bond wire of the supply model resonates with the capacitance on vddl in the two cells, mostly the two 10 x 10 um CDL (about 0.15 pF each, near 8 GHz with the 60 fF pad by hand), and nothing resistive damps it. No row measures it. A damped decoupling on vddl, as the snubber does on vcc, is the fix. It stands in signoff/pending as vddl_damping.

## Reference units carried a TopVia2 with no metal over it

Every reference unit (QR1 of the driver, QR1 to QR4 of the output stage) was drawn by the emitter-unit function of the RF row, which joins the emitter to the TopMetal2 emitter bar with a TopVia2. No bar lies over a reference unit, so five TopVia2 stood with no TopMetal2 over them, against TV2.d. The kit's decks, as `signoff` runs them, did not report them, and a run of the kit's rules outside this project did. The fix draws the TopVia2 only for a unit under the row's bars, as the collector riser already was (layout/core.py, emitter_unit).

## Channel wires too close to the emitter stacks

The reference emitters run on Metal3, Metal4 and Metal5 along the channel above the row's emitter stacks. The channel started at y = 1.0, 0.23 um above the stacks, which end at y = 0.77, and each wire runs 1.85 um beside the stack of every unit that it crosses. Both lines are wider than 0.39 um, where Mn.e asks 0.24 um: 15 places in comla_out. The kit's decks, as `signoff` runs them, did not report them either. The fix starts the channel at y = 1.01. The emitter nets lost up to 0.24 fF of wiring capacitance, and S21 rose by about 0.005 dB.

## make overdrive stops at tt

Not mended. Since the channel fix, ngspice gives up the transient of the 5 dB step of the overdrive bench at tt 0.1 fs before its 15 ns end, with "timestep too small" at an output-stage HBT, so `signoff sim` fails the corner and `make overdrive` never reaches fast_cold. The record up to that point is whole, and the figures of the design notes were read from it by hand. The bench is outside CI. It stands in signoff/pending under overdrive_rating.
