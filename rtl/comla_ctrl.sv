// Comla back-off controller

`timescale 1ns / 1ps

module comla_ctrl #(
    parameter int unsigned SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       burst,
    input  logic [1:0] level,
    output logic [1:0] bo
);

    localparam int unsigned WAIT_BITS = (SETTLE_CYCLES > 1) ? $clog2(SETTLE_CYCLES) : 1;
    localparam logic [WAIT_BITS-1:0] WAIT_LOAD = WAIT_BITS'(SETTLE_CYCLES - 1);

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic [1:0]           target;
    logic [WAIT_BITS-1:0] wait_count;
    logic                 settled;
    logic                 move;
    logic [1:0]           bo_next;
    logic [WAIT_BITS-1:0] wait_next;

    initial begin
        if (SETTLE_CYCLES < 1) $fatal(1, "comla_ctrl: SETTLE_CYCLES must be at least 1");
    end

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Latch the requested level, ignoring code 3
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)           target <= 2'd0;
        else if (level != 2'd3) target <= level;
    end

    // Step toward the target once settled and outside a burst.
    // The selects are written as conditional operators, so an unknown
    // state reaches bo in simulation instead of being hidden by an if.
    assign settled   = (wait_count == '0);
    assign move      = settled & ~burst & (bo != target);
    assign bo_next   = move ? ((target > bo) ? bo + 2'd1 : bo - 2'd1) : bo;
    assign wait_next = move ? WAIT_LOAD : (settled ? wait_count : wait_count - 1'b1);

    // Bias code and settle timer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bo         <= 2'b00;
            wait_count <= WAIT_LOAD;
        end else begin
            bo         <= bo_next;
            wait_count <= wait_next;
        end
    end

endmodule
