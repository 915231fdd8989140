Design review
=============

The plan of Comla was reviewed against the specification before any design work (DR1 to DR10). After the first cut met every binding row on the schematic, the changed plan was reviewed again (CR1 to CR7), a second review of the plan raised the output array's bus (SR1), and a review of the first cut's netlists and waveforms led to seven repairs (RP1 to RP7). Before the core was drawn, the design notes and netlists were read once more against the specification (GR1 to GR11). Each finding was worked as a concrete failing case, and no limit was eased.

Figures name their run. ``signoff sim signoff/comla.toml BENCH --corner CORNER`` runs one bench at one corner. Unless a row says schematic, the figures come from the extracted layout of both stage cells with the drawn bus coils of netlist/comla.spice, which is what signoff/comla.toml simulates.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The knee was taken at the idle current. The collector is lowest at the current peak, where 132 ohm of emitter and collector resistance per emitter (151 ohm at wcs) raise the knee by about 0.18 V, so the output 1 dB point fell to about 1 dBm and the load-pull optimum moved 32% from the hand value.
     - serious
     - The device bench measures the knee at the top of the current swing on a load line, and the swing ratio at 1 dB compression. The array is sized from those figures at 1.0 mA per emitter, which keeps the peak current under the model's 3 mA.
     - device (tt: peak-fT current 2.60 mA, knee 0.43 V, swing ratio 2.07); drive and loadpull, corner runs below
   * - DR2
     - The coil loss resistor was in series and carried the collector current, dropping 50 to 90 mV of headroom.
     - serious
     - comla_coil has the metal's DC resistance in series and a parallel resistor for the rest of the loss (Q = 15 at 60 GHz). The series loss form exists only for the stability runs, and bypasses its extra resistor at DC.
     - idle prints the collector-emitter voltage of each stage; sparam_series; corner runs below
   * - DR3
     - The budget charged the references at 1.0 V, but the iref pins sit near 1.5 V and the helpers draw from vddl.
     - serious
     - Every bench that reports power charges each reference at its pin voltage and the helpers at vddl.
     - idle and drive print each supply's power; corner runs below
   * - DR4
     - The cascade split used a second-stage gain that the gain budget did not contain, so the driver was too small at slow_hot.
     - serious
     - G2 runs from the driver collector to the output collector and includes the interstage loss. The split is set through the interstage (RP1), with the ratio held at 2 or more at slow_hot.
     - interstage at slow_hot (row cascade_split)
   * - DR5
     - Without an interstage network the driver saw the output array's input (20 to 28 ohm) instead of its load line.
     - serious
     - A high-pass L section: Lc1 as the shunt arm at the driver collector and the output units' coupling capacitors as the series arm. The first cut's low-pass section gave the driver 16 ohm and was replaced (RP1).
     - interstage at tt and slow_hot
   * - DR6
     - The stage current follows the bias line through each base's ballast and coupling capacitor, which filters ringing, so an unstable bias loop could pass the bias_step bench.
     - serious
     - bias_step takes the overshoot of each reference collector current and each bias line as well as each stage current, and prints the worst.
     - bias_step; corner runs below
   * - DR7
     - npn13G2 self-heating stalls at exactly zero current in the cold, so a power-up from zero gives no figure, and a short run measures gain while the bias still settles.
     - serious
     - func starts from a standing bias of 5%, ramps with 1 ns edges, settles for 15 ns and then applies the tone. Starts from exactly zero are crossing runs outside CI.
     - func; doc/crossings.md (zero starts at tt, 0 C typical, slow_cold, fast_cold)
   * - DR8
     - The reference unit ran hotter than the array because its collector sat at the iref pin voltage.
     - minor
     - A diode-connected sg13_lv_pmos per reference unit, from the iref pin to its collector, brings the reference's collector-emitter voltage near the array's and follows the pin over process and temperature.
     - idle prints the reference and array collector-emitter voltages and the mirror errors; corner runs below
   * - DR9
     - A 3 ns drive transient measured a bias still drifting with the 5 ns thermal time constant.
     - minor
     - drive runs 15 ns and measures the last 1 ns. The window before it must agree within 0.05 dB, or the measurement fails.
     - drive prints both windows
   * - DR10
     - The array's bus inductance (11 to 50 pH) is not extracted by Magic.
     - minor
     - The array is split into four groups (SR1). The bus segments take their values from the drawn strap lengths and enter netlist/comla.spice as coils, with the stubs inside the cells.
     - sparam and drive on the extracted core; corner runs below

Corner runs of DR1 to DR10
--------------------------

The runs below are from one ``signoff run signoff/comla.toml`` on the extracted core when the repairs were made, before the snubbers and the supply model, unless the row names another. The design notes hold the figures of the present design.

.. list-table::
   :header-rows: 1
   :widths: 6 24 14 14 14 14 14

   * - No.
     - Figure (bench)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - DR1
     - Pout at the 4 dBm-linear drive (drive)
     - 3.70 dBm
     - 3.61 dBm
     - 3.44 dBm
     - 3.80 dBm
     - 3.76 dBm
   * - DR1
     - Load-pull optimum against the hand value (loadpull)
     - 5.2% (27.6 against 29.2 ohm)
     - not run
     - not run
     - 7.0% (26.1 against 24.4 ohm), ``signoff sim``
     - not run
   * - DR2
     - Collector-emitter voltage of the idle output array (idle)
     - 0.997 V
     - 0.947 V
     - 0.947 V
     - 1.047 V
     - 1.047 V
   * - DR2
     - Least K with the coil loss in series (sparam_series)
     - 3.01
     - 3.22
     - 3.92
     - 2.56
     - 2.92
   * - DR3
     - DC power without drive, references at their pins (idle)
     - 26.5 mW
     - 25.5 mW
     - 25.3 mW
     - 27.8 mW
     - 27.5 mW
   * - DR3
     - PAE at the 4 dBm-linear drive (drive)
     - 8.35%
     - 8.40%
     - 7.98%
     - 8.23%
     - 8.11%
   * - DR4
     - OP1dB,1·G2/OP1dB,2 (interstage)
     - not run
     - not run
     - 2.39
     - not run
     - not run
   * - DR5
     - Load at the driver collector (interstage)
     - not run
     - not run
     - 47.1 + j1.2 ohm
     - not run
     - not run
   * - DR6
     - Worst overshoot after a 10% reference step (bias_step)
     - 4.5%
     - 2.7%
     - 1.4%
     - 7.8%
     - 6.0%
   * - DR7
     - Tone gain after power-up (func)
     - 16.09 dB
     - 14.42 dB
     - 13.07 dB
     - 18.20 dB
     - 17.05 dB
   * - DR8
     - Output-stage current against 16:2 of the reference (idle)
     - −0.27%
     - −1.27%
     - −0.77%
     - +0.78%
     - +1.56%
   * - DR9
     - Change of Pout between the last two 1 ns windows (drive)
     - −0.0002 dB
     - −0.0001 dB
     - +0.0000 dB
     - −0.0003 dB
     - −0.0003 dB
   * - DR10
     - S21 at 60 GHz with the drawn bus (sparam)
     - 16.17 dB
     - 14.50 dB
     - 13.15 dB
     - 18.25 dB
     - 17.10 dB

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CR1
     - More reference units and a larger driver cost PAE. Each 1 mA output reference unit costs about 0.4 points at slow_hot, and a 15-emitter driver about 7.6 mW more.
     - serious
     - The split moved through the interstage (RP1), not through a larger driver, which stays at six emitters and 6 mA. The output stage has two reference units, the driver one.
     - drive at slow_hot: PAE 7.98% with two output reference units and one driver unit; idle at tt: 26.5 mW
   * - CR2
     - A compliant reference does not stop the power-up surge, because nothing sinks the reference current while vddl is down, so the pin rests high and the woken follower lifts the bias line.
     - serious
     - A bleed resistor did not work, because the follower conducts in reverse into a low vddl (doc/failures.md). A clamp sinks each reference while vddl is down, and a vddl-good detector holds it until vddl can carry the followers.
     - func at every corner, three power-ups: peak over settled vcc current at most 1.006 (slow_cold); crossings in doc/crossings.md
   * - CR3
     - The loop's crossing frequency scales with the number of reference units, so several units ring.
     - serious
     - Each unit brings its own ballast, collector diode, 5.4 pF iref capacitor and 89 ohm zero resistor, so the loop gain and the capacitance scale together.
     - bias_step at fast_cold: 7.8%; loopgain at fast_cold: phase margin 108 and 106 degrees, crossings 412 and 496 MHz (``signoff sim``)
   * - CR4
     - Group-to-group modes leave the ports still, so K cannot see them, and the coil's parallel loss damps them too much at the top of the sweep.
     - serious
     - 50 ohm rppd resistors (RG1 to RG3) join neighbouring group inputs. The stability runs repeat with the coil loss in series, and the worse result is kept.
     - group_modes at every corner: least real part 0.082 ohm (inputs) and 0.063 ohm (collectors), kick decay 3.3e-6 and 8.5e-6; sparam_series K at least 2.56
   * - CR5
     - A 1.6 V compliance leaves 70 mV at slow_cold, and a row on the pin voltage cannot fail with such a source.
     - serious
     - The bench reference is a current source on a 2.0 V rail (bench/reference.spice). The benches print the current delivered into each pin, bound at 99% of the programmed value.
     - func at every corner: least delivered reference 100.02% (slow_cold); idle at slow_cold: pin 1.535 V
   * - CR6
     - A fixed collector resistor cannot hold the mirror ratio at both supply ends.
     - minor
     - A diode-connected sg13_lv_pmos per reference unit (DR8).
     - idle: output-stage mirror −1.27% at slow_cold and +1.56% at fast_hot, driver −1.05% and +1.79%, inside the 2% aimed at
   * - CR7
     - With the split moved back, the driver also nears 1.6 V in overdrive.
     - minor
     - The overdrive run prints both stages' peak collector-emitter voltage, and the rating takes the lower.
     - ``make overdrive`` at fast_cold: the driver peaks at 1.58 V at 6 dB above compression and the output array reaches 1.6 V first, 1.3 dB above it, so the datasheet rates the input at the 1 dB step (doc/design.md)

Output array bus
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - The output array in one row, with a capacitor beside each unit, is about 240 um long, so its end units sit about 60 pH from a centre port. End units are then driven and loaded out of phase with centre units, and the bus inductance that causes it was in no netlist.
     - serious
     - Four compact groups of four units with equal-length branches, each group with its own base, collector and emitter ports. The trunks and branches of all three buses are coils in netlist/comla.spice with values from the drawn lengths, and the match is tuned with them in place.
     - sparam at slow_hot: S21 13.15 dB with the drawn bus; drive at slow_hot: 3.44 dBm; issue case resolved by the group split

Repairs of the first cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RP1
     - The interstage presented about 16 ohm to the driver, so the driver compressed first and op1db had 0.1 dB of margin at slow_hot.
     - serious
     - A high-pass interstage (DR5) with 8 fF unit coupling capacitors moves the split back to the output array.
     - interstage at slow_hot: ratio 2.39 (row cascade_split); drive: op1db at least 3.44 dBm (slow_hot), against the 3.5 dBm aimed at on the schematic (3.48 dBm there)
   * - RP2
     - S21 peaked at 50 to 54 GHz, 2 to 4 dB above its 60 GHz value.
     - serious
     - The passives were searched again with the band centred, on a linear model of the amplifier, and then on the extracted core.
     - sparam: S21 at 60 GHz 16.17 dB against a peak of 16.68 dB at 57 GHz at tt, 13.15 dB at slow_hot
   * - RP3
     - At power-up the references charged the iref pins to their compliance while vddl was down, and vcc drew six times its idle power for about 5 ns.
     - serious
     - The bench references have a real compliance, and the clamp of CR2 holds the pins low until vddl is up. Rows power_up_surge and iref_delivered.
     - func at every corner: peak over settled at most 1.006, delivery at least 100.02%
   * - RP4
     - The output-stage current varied by 10.8% under mismatch, mostly from its single reference unit, and the mirror was 4.5% off at fast_hot.
     - serious
     - Two output reference units among the groups, and a tracking collector diode per unit (CR6).
     - idle at tt, 16 mismatch samples: 6.1% sigma over mean (row iout_mismatch); ``make mismatch``
   * - RP5
     - Past the compression drive the output collector peaked over 1.6 V.
     - serious
     - ``make overdrive`` steps the drive to 6 dB above compression at tt and fast_cold, and the datasheet's absolute maximum input power is taken from it.
     - ``make overdrive`` at tt and fast_cold (doc/design.md, Overdrive and maximum ratings)
   * - RP6
     - The load-pull wrote its decks in Python, parsed netlist values itself, and took its hand value from the search it was compared with.
     - serious
     - bench/loadpull.sp is a plain deck. The hand value comes from one ballasted emitter beside the array, swept on the array's loads times the number of units (doc/attempts/loadpull.md, attempt 4).
     - loadpull at tt: 5.2% (27.6 against 29.2 ohm), in signoff/comla.toml and on the output stage alone in signoff/comla_core.toml
   * - RP7
     - The driver's six emitters shared one base node behind one resistor, so nothing ballasted one emitter against another.
     - serious
     - Each driver emitter has its own 3.12 kohm ballast and its own DC block.
     - thermal at fast_hot: electro-thermal loop gain 0.144 per driver emitter

Review of the design notes and netlists
---------------------------------------

These findings come from reading doc/design.md, the schematics, netlist/comla.spice and the benches before the core was drawn. Nothing was simulated for the review itself. The last column gives the run that shows each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - GR1
     - The load-pull's hand value returned the emitter's own load scaled by the number of units, whatever the optimum, so the row could not fail (attempt 3).
     - serious
     - The emitter's own optimum is found on its own sweep beside the array (attempt 4).
     - loadpull at tt: 5.2%; doc/attempts/loadpull.md, attempts 4 and 5
   * - GR2
     - The bus values were floor-plan estimates (16 pH trunks) while the drawn trunks were 41 um long, and the port wire loads of the schematic stayed in the netlist beside the extracted cells.
     - serious
     - The bus coils take the drawn lengths and the stubs inside the cells, and the wire loads left the netlist.
     - sparam at slow_hot: 13.15 dB; drive at slow_hot: 3.44 dBm, on the extracted cells with the drawn bus
   * - GR3
     - The iref pins reached 1.645 V and 1.672 V at slow_cold, over the 1.6 V gate-bulk and drain-bulk limit of the thin-oxide follower and diodes on them.
     - serious
     - A 40 um follower and PMOS collector diodes lower the pin. Row iref_pin (at most 1.6 V).
     - idle at slow_cold: 1.535 V (row iref_pin); crossing slow_cold_1v05: 1.535 V
   * - GR4
     - The second output reference unit cost PAE at slow_hot, where the row had little margin.
     - serious
     - The retune of the passives recovered the margin.
     - drive at slow_hot: PAE 7.98%
   * - GR5
     - The driver's bias varies by about 10% under mismatch with its single reference unit.
     - minor
     - With the split moved back the driver does not set the compression, so its spread moves op1db little. The mismatch runs show it.
     - ``make mismatch``, 16 samples at slow_hot: Pout 3.41 to 3.48 dBm, PAE 7.41 to 8.23%
   * - GR6
     - The drawn cells predated the bias rework, signoff/comla_core.toml lacked the driver_bias_step bench, and signoff/pending did not list the core's rows.
     - serious
     - Both cells were redrawn to the current schematics, and the bench was added.
     - ``signoff run signoff/comla_core.toml``: DRC 0 errors, LVS match, driver_bias_stability 7.8% at fast_cold, SIGNOFF PASS
   * - GR7
     - The clamp let go at a fixed fraction of vddl, so a vddl that paused between 0.45 V and 0.9 V released the pins before the followers could carry the bias.
     - serious
     - A vddl-good detector (0.73 vddl against one VBE) holds the clamp until vddl is past the level the followers need. func holds vddl at 0.7 V for 10 ns.
     - func at every corner with vddl held at 0.7 V: peak over settled at most 1.006
   * - GR8
     - The schematic's label gave the group resistors as 65 ohm while the search had put the odd-mode optimum near 100 ohm.
     - minor
     - A new search of the linear model set RG to 50 ohm, and the label says so.
     - group_modes at every corner (rows group_odd_base and group_odd_col)
   * - GR9
     - The group-mode runs of CR4 were not yet in the configuration.
     - serious
     - Rows group_odd_base, group_odd_col, group_kick_base and group_kick_col at every corner.
     - group_modes at every corner: all four rows met
   * - GR10
     - The load-pull compared loads at two planes, the array's tuned group collectors and an untuned emitter.
     - minor
     - The emitter's collector susceptance is tuned out as each group's is.
     - loadpull at tt (doc/attempts/loadpull.md, attempt 4)
   * - GR11
     - The zero starts of DR7 covered one corner, and signoff/pending and the attempt records had stale entries.
     - minor
     - Zero starts at tt, 0 C typical, slow_cold and fast_cold, and the records were brought up to date.
     - ``make crossings``: zero starts met at tt, 0 C, slow_cold and fast_cold (doc/crossings.md)

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DS1
     - A fixed input rating sat below four corners' compression drive. Settling was read against a drifting current, and no power-down order was given.
     - serious
     - The rating, the settling row and the order were rewritten.
     - ``make overdrive``, backoff_step

Review of the drawn amplifier
-----------------------------

After every row was met on the extracted core, the built design was read once more. T1, T9 and T10 were mended, and the items still open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - CD's bottom plate was grounded only through the substrate, and every bench fed both stages from an ideal vcc at the pin.
     - serious
     - Every bench feeds vcc and vddl through a 1 nH bond wire and pad. A snubber in each cell damps the wire's resonance with CD, and CD and the snubber reach gnd by metal. The ground return and the rail between the stages are not built.
     - layout/ground_check.py in ``make layout-check``; sparam at every corner with the bond wire (rows rollett_k and rollett_k_series); doc/design.md, Supply and decoupling
   * - T2
     - No load-mismatch rating, and 6 dB of overdrive takes the output array to 1.89 V at fast_cold.
     - serious
     - Open (load_mismatch_rating, overdrive_rating).
     - ``make overdrive``
   * - T3
     - The vddl-good detector trips 20 to 40 mV under the lowest vddl at slow_cold, with no hysteresis.
     - serious
     - Open (vddl_good_hysteresis).
     - DC sweep of vddl (doc/design.md, Bias loop)
   * - T4
     - The wires that carry a reference unit's current alone have no resistance in the netlist.
     - moderate
     - Open (mirror_wire_resistance).
     - idle mirror errors
   * - T5
     - The ground return is ideal.
     - part of T1
     - Open (ground_return).
     - sparam at every corner
   * - T6
     - func never raises vcc last, and the bench reference keeps its current to about 1.9 V.
     - moderate
     - Open (vcc_last_power_up).
     - func at every corner
   * - T7
     - A bo step one cycle before burst settles inside the burst.
     - moderate
     - Open (burst_step_timing).
     - logic bench
   * - T8
     - Figures that disagreed between documents.
     - minor
     - The datasheet, the design notes, the controller notes and the model notes were filled again from the CI run and the hand runs of 2026-12-23, each table naming its run.
     - reading
   * - T9
     - The scripts stopped ngspice and Icarus after a fixed number of seconds, 1500 s for the mode-change transient, which ran 1488 s on a slow host.
     - minor
     - The scripts carry no time-out of their own. The bench's minutes bound each run, doubled by patience.
     - tests of the measurement scripts; .ci/run
   * - T10
     - ``make results`` stopped on a fresh clone with "func did not print gain_db".
     - serious for users
     - The table reads every figure from the run's logs.
     - tests/test_results.py; ``make results`` on a fresh clone
   * - T11
     - With mismatch, a part with slow transistors and fast passives at 0 C and vddl 1.08 V keeps its detector untripped and its output stage off.
     - serious
     - Open (vddl_good_hysteresis).
     - none: ``make mismatch`` samples slow_hot and fast_cold
