# Back-off controller

comla_ctrl (rtl/comla_ctrl.sv) drives the back-off code bo[1:0] of the output stage from a requested level. It moves bo one level at a time toward the request, waits SETTLE_CYCLES clock cycles after each step so that the output-stage current settles before the next one, and holds bo while a burst is sent. It is synthesisable SystemVerilog, placed and routed with the kit's stock OpenROAD flow, and runs from the 1.2 V core supply vddl at 1 GHz.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | 1 GHz clock |
| rst_n | input | 1 | Reset, active low, asserted asynchronously and released through two registers |
| burst | input | 1 | High while a burst is sent, which holds bo |
| level | input | 2 | Requested level: 0 full bias, 1 and 2 the back-off steps, 3 illegal and ignored |
| bo | output | 2 | Back-off code to the output stage, straight from registers |

| Parameter | Default | Description |
|---|---|---|
| SETTLE_CYCLES | 14 | Least number of clock cycles between two steps of bo, at least 3 |

SETTLE_CYCLES must be long enough that the output-stage current has come within 5% of one step before the next step comes. The mode-change bench checks this on transistors (see Mode change on transistors below). At 1 GHz the default gives 14 ns. A value below 3 stops the elaboration with an error.

## Behaviour

After reset bo is 00, full bias. level and burst are sampled at every rising edge of clk. The controller keeps the last legal level as its target and ignores a request of 3, so the target stays where it was. Whenever bo differs from the target, the settle time since the last step has passed and no burst is sent, bo moves one level toward the target. It only takes the codes 00, 01 and 10, never 11, and never moves by two levels at one edge.

A step between 01 and 10 changes both bits at one edge. The code can pass through 00 or 11 for the skew between the two output registers, which is far too short for the output stage to follow.

rst_n forces bo to 00 at once, whatever its code. From 10 that is a two-level change of the current, the only one the controller makes. The release is synchronised, and the settle timer starts at the release, so the first step after reset also waits SETTLE_CYCLES cycles.

## Timing

The slow library leaves about two gates between registers at 1 GHz, so the inputs are registered before use, and the comparison with the target and the step decision are registered too. The delays in clock edges are:

| From | To | Edges |
|---|---|---|
| rst_n rises | internal reset released | second rising edge |
| internal reset released at edge r | earliest first step | r + SETTLE_CYCLES |
| level sampled at edge a | earliest step toward it | a + 4 |
| step at edge k | earliest next step | k + SETTLE_CYCLES |
| burst sampled high at edge b | bo held | from b + 1 until the edge after burst is sampled low |

bo can still change at the first edge that samples burst high, because that step was decided a cycle earlier. Raise burst at least one clock cycle before the burst starts.

The controller holds 27 registers (two for the reset synchroniser, three input registers, two for the target, four for the comparison and decision, two for bo and fourteen for the settle timer) and 49 cells after synthesis.

## Flow results

flow/ holds the design files of the stock OpenROAD-flow-scripts run on the platform ihp-sg13g2 (config.mk, constraint.sdc and the post-clock-tree repair script) and flow/run.sh, which you start with `make flow` or with `signoff sim signoff/comla.toml flow`. The run takes one to four minutes, and all its files go to build/flow. The flow repairs timing at the slow and fast corners together (CORNERS = slow fast) with a 50 ps hold margin. The SDC budgets the ports against the mean clock arrival at the registers once the clock tree is built, so the flow sources it again after the tree and repairs timing there.

flow/run.sh then times the routed design in OpenSTA, one corner in each session, with the flow's extracted parasitics and a 5% early and late derate on cells and nets. flow/figures.py reads the routing log, the DRC report and the two timing logs, and fails on a missing report, an unparsed slack line or a routing run that did not complete. Its tests are in tests/test_flow_figures.py.

| Constraint | Value |
|---|---|
| Clock period | 1.0 ns, 50 ps uncertainty |
| burst and level input delay | 0.05 ns to 0.4 ns after the mean clock arrival |
| bo output delay | 0.0 ns to 0.3 ns, 20 fF load |
| rst_n | at most 1.0 ns to the synchroniser, no hold check |
| Input drivers | sg13g2_buf_4 |

The figures below come from the routed layout of one run of `signoff sim signoff/comla.toml flow`. The Liberty corners are slow at 1.08 V and 125 C and fast at 1.32 V and −40 C, which enclose the vddl range of 1.08 V to 1.32 V and the specification's 0 to 85 C.

| Figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack | 0.029 ns | 0.418 ns | at least 0 |
| Worst hold slack | 0.089 ns | 0.040 ns | at least 0 |
| Routing violations, with antenna violations | 0 | | 0 |
| Cell area after synthesis | 1537 um2 in a 80 um by 80 um core | | |

The setup path that binds runs from the decision register ready to bo[0] at the slow corner. The hold path that binds is the level input into its register at the fast corner.

## Reset test

The reset test (tb/comla_ctrl_reset_tb.sv, bench reset, row logic_reset) holds rst_n low with burst and level first unknown and then toggling, releases it off the clock edge, and runs 200 cycles of random requests and bursts. It does this three times, from power-up, in operation and with a reset of one cycle. It counts every sample of bo, during and after reset, that holds an unknown bit. Icarus compiles and runs it through scripts/icarus.sh, which fails when Icarus is missing, the compile fails or the count is not printed.

`signoff sim signoff/comla.toml reset` reads 0 unknown outputs in 657 samples (logic_reset, at most 0).

The planted fault tests/faults/settle_timer_unreset.patch leaves the settle timer out of the reset. On a patched copy the reset test reads 543 unknown outputs and the logic bench 4712 failures, so both catch it.

## Logic bench

The logic bench (tb/comla_ctrl_tb.sv, bench logic, row logic_bench) runs the controller with SETTLE_CYCLES = 14 around the real-number model comla_pa at tt and prints the number of failed checks as failures. It drives a power-up reset, each level change of one and two steps, illegal requests at rest, during a change and right after a request, a long burst and a run of short ones during a change, a reset during a change, and 4000 cycles of random requests and bursts from a fixed seed. Between the clock edges it checks:

| Check | Fails when |
|---|---|
| code | bo is unknown or 11 |
| jump | bo moves by more than one level |
| wait | a step comes less than SETTLE_CYCLES cycles after the previous one or after the reset release |
| burst | a step comes at the edge after burst was sampled high |
| reset | bo is not 00 while rst_n is low |
| reference | bo differs from a reference model of the timing table above |
| converge | bo has not reached a held request after 4 + 3 SETTLE_CYCLES + 2 cycles (48) |
| model | the supply current at the code is off by more than 5%, or the small-signal gain at the code is more than 0.5 dB off, from the record of that code |
| coverage | no step, no step held by a burst or no illegal request occurred |

The model figures are checked once bo has held its code for SETTLE_CYCLES cycles, with a small-signal drive of −36 dBm to −20 dBm. The expected values are the gain_db and icc_idle_ma of the model's records at tt:

| Code | Gain | Supply current |
|---|---|---|
| 00 | 15.658 dB | 21.960 mA |
| 01 | 15.323 dB | 16.708 mA |
| 10 | 14.987 dB | 14.052 mA |

The drive adds at most about 0.3 mA to the idle current (code 10 at −20 dBm), well inside the 5%. A separate model instance is also driven with the codes 00, 01 and 10, and the gain must fall with the code. When the records are fitted again, copy the new values into the bench. The model stops the run with a fatal error on bo = 11 or on a code without a record, so a controller that drives 11 fails the bench with no figure printed.

`signoff sim signoff/comla.toml logic` reads 0 failures, with 111 steps, 821 cycles in which a due step was held by a burst and 1359 illegal requests sampled (logic_bench, at most 0, on the model at tt).

Hand runs on patched copies of the controller and the model show that the checks can still fail:

| Patched copy | Logic bench |
|---|---|
| icc_idle_ma of the 01 record 1.5 mA high | 843 failures (model) |
| gain_db of the 10 record 1 dB low | 1258 failures (model) |
| gain_db of the 10 record 15.9 dB, above that of 01 | 1 failure (gain does not fall) |
| model reads the set of code 00 whatever bo is | 3360 failures (model) |
| record of code 01 removed | fatal error in the model, no figure |
| settle timer one cycle short | 188 failures (wait, reference) |
| settle timer left out of the reset (the planted fault) | 4712 failures (code, converge, coverage) |
| step that ignores burst | fatal error in the model on bo = 11, no figure |
| target that takes the illegal code | fatal error in the model on bo = 11, no figure |
| comparison made with the raw request | fatal error in the model on bo = 11, no figure |

A run that stops with a fatal error prints no failures figure, so scripts/icarus.sh and the logic_bench row fail.

## Mode change on transistors

The mode-change bench (bench backoff_step, rows backoff_settle, backoff_step_vce and backoff_step_iref) runs the controller inside a transient of the whole amplifier on the extracted cells, at every corner. measure/backoff_step.py compiles rtl/comla_ctrl.sv and the wrapper bench/comla_ctrl_step.sv with Icarus into the run folder, and ngspice runs the result through d_cosim. The co-simulation does not keep the order of the ports, so the wrapper passes the controller one input vector (level, burst, rst_n and clk from the top bit down) and one output vector (bo). The first node of each node list in bench/backoff_step.sp is the top bit.

The circuit around the amplifier is in bench/backoff_step.sp:

| Signal | Source |
|---|---|
| vcc, vddl, iref1, iref2 | The supplies and compliant references of the other benches, from the operating point |
| rfin, rfout | A 60 GHz tone from 50 ohm into a 50 ohm load, 6 dB below the compression drive (4 dBm − S21 − 6 dB available) |
| clk, rst_n, burst, level | Bench sources at vddl levels with 50 ps edges, through adc_bridges that switch at half of vddl |
| bo1, bo0 | dac_bridges with 70 ps edges and 150 ps from the clock edge, then 1 kohm and 20 fF to each pin, as the bench supplies have it |

Icarus runs only once in an ngspice process, so the script first runs an AC analysis with bo held at 00 in its own process, and takes that corner's S21 at 60 GHz for the drive. The transient then starts with the tone on, releases rst_n at 2 ns and requests level 2 at 14 ns. The first step comes at 18.7 ns, after more than 15 ns at full bias, which is the drive bench's settling time, while the array is still warming. The controller steps 00, 01, 10 with its wait of 14 cycles, 10 is held for 20 ns, and a request of level 0 brings bo back through 01 to 00 with the same wait. The run ends 15 ns after the last step, at 82 ns. The step is 0.25 ps on one ngspice thread.

The output-stage current is the current of the collector feed Lc2, read from the branch of its coil, which carries all of its DC. It is averaged over each 60 GHz period. Each step starts where the first bo pin crosses half of vddl, and each hold of a code ends with the mean of the current over its last nanosecond. The final current of a code is that of its last hold. For 01 that is the way back, where the current comes from below and settles within about 3 ns, whereas the way down carries a slow thermal tail (at fast_cold the current read 11.13 mA after 40 ns at 01 in a hand run of the bench that holds 01 that long, before the supply model, and it reads 11.11 mA at the end of the way back in the CI run of 2026-12-24). settle_ns is the longest time over the four steps from the bo edge until the current stays within 5% of the step of the final current of the new code. When the current of a step is still outside its band at the next step, the script prints the figures and exits with status 3, so the bench fails. vce_max_v is the peak of every HBT's VCE (driver, array groups, the four output reference units, the driver's reference unit and both detector diodes) from 15 ns on, and iref_max_v the peak of both reference pins over the same time. The driver's current (Lc1) is recorded as well.

These figures come from the CI run of 2026-12-24 (`signoff run signoff/comla.toml`, which runs backoff_step at every corner) on the extracted layout with the snubbers and the supply model:

| Corner | S21 | Available input | settle_ns | vce_max_v | iref_max_v | Output stage at 00, 01, 10 | Transient run time |
|---|---|---|---|---|---|---|---|
| tt | 15.66 dB | −17.66 dBm | 7.45 | 1.265 V | 1.458 V | 16.11, 11.01, 8.55 mA | 683 s |
| slow_cold | 14.15 dB | −16.15 dBm | 5.86 | 1.212 V | 1.585 V | 15.95, 10.87, 8.43 mA | 739 s |
| slow_hot | 12.80 dB | −14.80 dBm | 5.25 | 1.205 V | 1.474 V | 16.04, 10.96, 8.49 mA | 714 s |
| fast_cold | 17.51 dB | −19.51 dBm | 11.50 | 1.321 V | 1.416 V | 16.26, 11.11, 8.66 mA | 681 s |
| fast_hot | 16.36 dB | −18.36 dBm | 9.55 | 1.315 V | 1.276 V | 16.41, 11.22, 8.72 mA | 691 s |

The settling of each step, in ns:

| Corner | 00 to 01 | 01 to 10 | 10 to 01 | 01 to 00 |
|---|---|---|---|---|
| tt | 7.45 | 7.00 | 2.06 | 2.69 |
| slow_cold | 5.55 | 5.86 | 2.54 | 3.33 |
| slow_hot | 5.17 | 5.25 | 3.11 | 4.01 |
| fast_cold | 11.50 | 9.04 | 1.58 | 2.01 |
| fast_hot | 9.55 | 7.75 | 1.85 | 2.34 |

The settling figures in both tables are measured against the current at the end of the new code's last hold. For code 10 that is the mean from 19 to 20 ns after the step down, while the thermal tail still moves the current. Against the settled current of each code, the second step of a two-level move (01 to 10) takes longer than the 14 ns wait at fast_cold, fast_hot and tt, and a step from a settled full bias to 01 at fast_cold takes longer than 11.50 ns. The specification sets no limit on this settling, and the backoff_settle row with its 14 ns is the project's own.

The steps down are the slow ones, and the slowest is 00 to 01 at fast_cold, 11.50 ns against the wait of 14 ns. When that step is left, the current is still 0.22 mA (4.3% of the step) above its final value, inside the band. With a wait of 12 cycles the same step was still outside its band when the next step came (the record of this bench at fast_cold with SETTLE_CYCLES = 12, read by the script as it is now, which exits with status 3), so SETTLE_CYCLES is now 14. Every step is exactly 14.0 ns after the one before it (wait_ns). The peak VCE stays 0.28 V under the 1.6 V limit, because the tone is small. The iref2 pin comes within 15 mV of the 1.6 V limit at slow_cold, where it already rests at 1.535 V.

The waveforms of the CI run of 2026-12-24 were plotted and read at fast_cold (bo pins, both bias lines, the reference bases, both iref pins, the collectors, the stage currents and the vcc current), and the figures below were measured from the records of every corner. A step down connects a reference base to the bias line through its switch, and the base charge pulls the bias line down by 33 to 64 mV for about 0.2 ns. The output-stage current follows it down, by up to 2.0 mA below its new value (fast_cold, 01 to 10), rises once above its new value by 1.5 to 3.2 mA about 0.9 ns after the edge, the most at fast_cold from 00 to 01, where it is 64% of the step, and then settles within about 2 ns with one small further swing, followed by the slow thermal tail. Before the supply model and the snubbers the same overshoot was 1.3 to 2.6 mA, about 0.5 ns after the edge. No row measures it, and it stays below the current of the code that the step leaves. iref2 rises by 37 to 67 mV with it and decays in about 1 ns. As the current dips, the output collectors peak up to 34 mV above the swing of the tone before the step (1.321 V at fast_cold), which sets vce_max_v. A step up lifts the bias line by 15 to 31 mV for under 0.1 ns, and the current then rises to its new value without passing it. After the first settling the averaged vcc current never rises more than 0.1 mA above its value at full bias before the first step (21.9 to 22.7 mA), and the driver's current stays between 5.96 and 6.42 mA through every step. The bo1 pin moves by 18 to 24 mV while bo0 switches, through the gate capacitance of the decoder. The controller changes bo only between bursts, so the current dip on a step down, which lowers the gain for a fraction of a nanosecond, falls outside a burst.

measure/backoff_step.py has its tests in tests/test_backoff_step.py. They build records with known exponential steps under a 6 GHz ripple and check the settling time, the worst step in either place, falling and rising currents, a current that lags the bo edge, the peak VCE and reference pin in either column, that the final current of a code is that of its last hold, and that a step left outside its band, a truncated, missing or garbled record, a two-level jump of bo, a step that moves no current and a run with no step all fail.
