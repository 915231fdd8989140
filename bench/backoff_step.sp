* Comla back-off mode change under a 60 GHz tone, controller in the loop

* Request times. The amplifier settles 15 ns at full bias before the first
* step, holds the lowest code for hold and 4 ns, and runs on for about hold
* after the last step back. controller = 0 leaves the controller out and
* holds bo at 00.
.param settle_cycles=14 request_down=14n hold=16n
.param request_up={request_down + 4n + settle_cycles*1n + hold}
.param tstop={request_up + 4n + settle_cycles*1n + hold}
.csparam tstop={tstop}

* supplies through their bond wires and pads, and references
.include supply_path.spice
vcc vcc_supply 0 {vdd}
vddl vddl_supply 0 {vddl}
vrail reference_rail 0 {reference_rail}
iprogram1 0 program1 {iref_drv}
xreference1 iref1_source program1 reference_rail comla_reference
vmeter1 iref1_source iref1 0
iprogram2 0 program2 {iref_out}
xreference2 iref2_source program2 reference_rail comla_reference
vmeter2 iref2_source iref2 0

xdut rfin rfout iref1 iref2 vcc vddl 0 bo1 bo0 comla

* 50 ohm source and load
vsource source 0 dc 0 ac 1 sin(0 0 60g 0 0 0)
rsource source rfin 50
rload rfout 0 50

* bo pins driven through the source resistance of a logic cell and a wire
rdrive1 bo1_drive bo1 1k
cwire1 bo1 0 20f
rdrive0 bo0_drive bo0 1k
cwire0 bo0 0 20f

.if (controller > 0.5)

* clock, reset and level requests at vddl levels with 50 ps edges
vclock clock 0 pulse(0 {vddl} 0.5n 50p 50p 450p 1n)
vreset reset 0 pwl(0 0 2n 0 2.05n {vddl})
vburst burst 0 0
vlevel1 level1 0 pwl(0 0 {request_down} 0 {request_down+50p} {vddl} {request_up} {vddl} {request_up+50p} 0)
vlevel0 level0 0 0

* The input bridges switch at one threshold. A band between in_low and
* in_high reads as unknown, and Verilog takes 0 to x and x to 1 as two
* rising edges, so every clock edge counted twice. The bridges and the
* controller take 10 ps and 150 ps in place of XSPICE's default of 1 ns.
aread [level1 level0 burst reset clock] [d_level1 d_level0 d_burst d_reset d_clock] logic_in
.model logic_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=10p fall_delay=10p
actrl [d_level1 d_level0 d_burst d_reset d_clock] [d_bo1 d_bo0] controller
.model controller d_cosim simulation="ivlng" sim_args=["comla_ctrl_step.vvp"] delay=150p

* bo drivers with 70 ps edges
adrive [d_bo1 d_bo0] [bo1_drive bo0_drive] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=70p t_fall=70p

.else

* bo held at 00
vbo1 bo1_drive 0 0
vbo0 bo0_drive 0 0

.endif
