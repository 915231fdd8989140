// Controller reset test

`timescale 1ns / 1ps

module comla_ctrl_reset_tb;

    localparam int SETTLE_CYCLES = 14;
    localparam int RUN_CYCLES = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       burst;
    logic [1:0] level;
    logic [1:0] bo;

    integer seed = 20240611;
    integer unknown_outputs = 0;
    integer samples = 0;

    comla_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .burst(burst), .level(level), .bo(bo)
    );

    always #0.5 clk = ~clk;

    // Sample bo between clock edges
    task automatic check(input string phase);
        samples = samples + 1;
        if ($isunknown(bo)) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 10)
                $display("unknown bo = %b at %t (%s)", bo, $realtime, phase);
        end
    endtask

    // Hold reset with unknown, then toggling inputs, and release it off the clock edge
    task automatic reset_cycle(input int unknown_cycles, input int toggle_cycles, input real release_offset);
        rst_n = 1'b0;
        burst = 1'bx;
        level = 2'bxx;
        repeat (unknown_cycles) begin
            @(negedge clk);
            check("reset, inputs unknown");
        end
        repeat (toggle_cycles) begin
            @(negedge clk);
            burst = $random(seed);
            level = $random(seed);
            check("reset, inputs toggling");
        end
        #(release_offset);
        rst_n = 1'b1;
    endtask

    // Run with legal and illegal requests after the release
    task automatic run_after_reset(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            check("after release");
            if (($random(seed) & 7) == 0) level = $random(seed);
            burst = (($random(seed) & 3) == 0);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("reset test: SETTLE_CYCLES = %0d", SETTLE_CYCLES);
        rst_n = 1'b0;
        burst = 1'bx;
        level = 2'bxx;
        #0.1;
        check("reset asserted at start");

        $display("reset with unknown inputs from power-up");
        reset_cycle(20, 20, 0.3);
        run_after_reset(RUN_CYCLES);

        $display("reset again in operation, released just after a clock edge");
        @(negedge clk);
        #0.2;
        reset_cycle(5, 10, 0.55);
        run_after_reset(RUN_CYCLES);

        $display("reset held one cycle with unknown inputs");
        @(negedge clk);
        reset_cycle(1, 0, 0.0);
        run_after_reset(RUN_CYCLES);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
