// Comla back-off controller

`timescale 1ns / 1ps

module comla_ctrl #(
    parameter int unsigned SETTLE_CYCLES = 14
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst,
    input  logic [1:0] level,
    output logic [1:0] bo
);

    // The slow library leaves about two gates between registers at 1 GHz, so
    // the inputs are sampled before use, the comparison with the target and
    // the step decision are registered, and the settle timer is a shift
    // register rather than a counter.
    localparam int unsigned SHIFT_BITS = SETTLE_CYCLES - 1;

    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic                  burst_q;
    logic [1:0]            level_q;
    logic [1:0]            target;
    logic                  want;
    logic                  want_high;
    logic                  ready;
    logic                  ready_high;
    logic [SHIFT_BITS-1:0] settle_shift;
    logic                  settled;
    logic                  expired;
    logic                  held;
    logic                  move;

    // A step uses a comparison made two cycles before it, which must come
    // after the previous step.
    initial begin
        if (SETTLE_CYCLES < 3) $fatal(1, "comla_ctrl: SETTLE_CYCLES must be at least 3");
    end

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Sample the inputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            burst_q <= 1'b0;
            level_q <= 2'd0;
        end else begin
            burst_q <= burst;
            level_q <= level;
        end
    end

    // Keep the last legal level
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)             target <= 2'd0;
        else if (level_q != 2'd3) target <= level_q;
    end

    // Compare the target with bo. Both only take the values 0, 1 and 2, so a
    // step between neighbours always flips bo[0], and flips bo[1] between 1
    // and 2 only.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            want      <= 1'b0;
            want_high <= 1'b0;
        end else begin
            want      <= (target != bo);
            want_high <= bo[1] ? ~target[1] : (bo[0] & target[1]);
        end
    end

    // Decide the step a cycle ahead, once the settle timer has run out.
    // ready is dropped after a cycle in which it was high outside a burst,
    // that is after each step, without waiting for the timer to restart.
    assign expired = (settled | settle_shift[SHIFT_BITS-1]) & ~settle_shift[0];
    assign held    = burst_q | ~ready;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ready      <= 1'b0;
            ready_high <= 1'b0;
        end else begin
            ready      <= held & expired & want;
            ready_high <= held & expired & want_high;
        end
    end

    // Step one level outside a burst. The selects are written as conditional
    // operators, so an unknown state reaches bo in simulation instead of
    // being hidden by an if.
    assign move = ready & ~burst_q;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bo <= 2'b00;
        end else begin
            bo[0] <= move ? ~bo[0] : bo[0];
            bo[1] <= (ready_high & ~burst_q) ? ~bo[1] : bo[1];
        end
    end

    // Settle timer, started by each step and by the reset. Steps are at
    // least SETTLE_CYCLES apart, so a step finds the shift register empty
    // and only enters a token at its first bit, which then clears settled.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            settle_shift <= SHIFT_BITS'(1);
            settled      <= 1'b0;
        end else begin
            settle_shift <= SHIFT_BITS'({settle_shift, move});
            settled      <= expired;
        end
    end

endmodule
