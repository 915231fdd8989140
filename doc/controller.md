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
| SETTLE_CYCLES | 12 | Least number of clock cycles between two steps of bo, at least 3 |

SETTLE_CYCLES must exceed the settling time of the output-stage current after one step, which the mode-change bench measures on transistors (see Mode change on transistors below). At 1 GHz the default gives 12 ns. A value below 3 stops the elaboration with an error.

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

The controller holds 25 registers (two for the reset synchroniser, three input registers, two for the target, four for the comparison and decision, two for bo and twelve for the settle timer) and 47 cells after synthesis.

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
| Worst setup slack | 0.053 ns | 0.418 ns | at least 0 |
| Worst hold slack | 0.093 ns | 0.041 ns | at least 0 |
| Routing violations, with antenna violations | 0 | | 0 |
| Cell area after synthesis | 1439 um2 in a 80 um by 80 um core | | |

The setup path that binds runs between the two decision registers (ready to ready_high) at the slow corner. The hold path that binds is the level input into its register at the fast corner.

## Reset test

The reset test (tb/comla_ctrl_reset_tb.sv, bench reset, row logic_reset) holds rst_n low with burst and level first unknown and then toggling, releases it off the clock edge, and runs 200 cycles of random requests and bursts. It does this three times, from power-up, in operation and with a reset of one cycle. It counts every sample of bo, during and after reset, that holds an unknown bit. Icarus compiles and runs it through scripts/icarus.sh, which fails when Icarus is missing, the compile fails or the count is not printed.

`signoff sim signoff/comla.toml reset` reads 0 unknown outputs in 657 samples (logic_reset, at most 0).

The planted fault tests/faults/settle_timer_unreset.patch leaves the settle timer out of the reset. On a patched copy the reset test reads 543 unknown outputs and the logic bench 4638 failures, so both catch it.

## Logic bench

The logic bench (tb/comla_ctrl_tb.sv, bench logic, row logic_bench) runs the controller with SETTLE_CYCLES = 12 around the real-number model comla_pa at tt and prints the number of failed checks as failures. It drives a power-up reset, each level change of one and two steps, illegal requests at rest, during a change and right after a request, a long burst and a run of short ones during a change, a reset during a change, and 4000 cycles of random requests and bursts from a fixed seed. Between the clock edges it checks:

| Check | Fails when |
|---|---|
| code | bo is unknown or 11 |
| jump | bo moves by more than one level |
| wait | a step comes less than SETTLE_CYCLES cycles after the previous one or after the reset release |
| burst | a step comes at the edge after burst was sampled high |
| reset | bo is not 00 while rst_n is low |
| reference | bo differs from a reference model of the timing table above |
| converge | bo has not reached a held request after 30 cycles |
| model | the supply current at the code is off by more than 5%, or the small-signal gain at the code is more than 0.5 dB off, from the record of that code |
| coverage | no step, no step held by a burst or no illegal request occurred |

The model figures are checked once bo has held its code for SETTLE_CYCLES cycles, with a small-signal drive of −36 dBm to −20 dBm. The expected values are the gain_db and icc_idle_ma of the model's records at tt:

| Code | Gain | Supply current |
|---|---|---|
| 00 | 16.168 dB | 21.967 mA |
| 01 | 15.776 dB | 16.711 mA |
| 10 | 15.433 dB | 14.054 mA |

The drive adds at most about 0.3 mA to the idle current (code 10 at −20 dBm), well inside the 5%. A separate model instance is also driven with the codes 00, 01 and 10, and the gain must fall with the code. When the records are fitted again, copy the new values into the bench. The model stops the run with a fatal error on bo = 11 or on a code without a record, so a controller that drives 11 fails the bench with no figure printed.

`signoff sim signoff/comla.toml logic` reads 0 failures, with 113 steps, 828 cycles in which a due step was held by a burst and 1341 illegal requests sampled (logic_bench, at most 0, on the model at tt).

Hand runs on patched copies of the controller and the model show that the checks can still fail:

| Patched copy | Logic bench |
|---|---|
| icc_idle_ma of the 01 record 1.5 mA high | 921 failures (model) |
| gain_db of the 10 record 1 dB low | 1255 failures (model) |
| gain_db of the 10 record 15.9 dB, above that of 01 | 1 failure (gain does not fall) |
| model reads the set of code 00 whatever bo is | 3432 failures (model) |
| record of code 01 removed | fatal error in the model, no figure |
| settle timer one cycle short | 158 failures (wait, reference) |
| settle timer left out of the reset (the planted fault) | 4638 failures (code, converge, coverage) |
| step that ignores burst | fatal error in the model on bo = 11, no figure |
| target that takes the illegal code | fatal error in the model on bo = 11, no figure |
| comparison made with the raw request | fatal error in the model on bo = 11, no figure |

A run that stops with a fatal error prints no failures figure, so scripts/icarus.sh and the logic_bench row fail.
