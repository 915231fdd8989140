// Controller for the mode-change bench

`timescale 1ns / 1ps

// d_cosim with Icarus takes the ports in an order of its own, so the
// controller is reached through one input and one output vector. The first
// node in each of the bench's node lists is the top bit.
module comla_ctrl_step (
    input  logic [4:0] inputs,
    output logic [1:0] outputs
);

    comla_ctrl ctrl (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .burst(inputs[2]),
        .level(inputs[4:3]),
        .bo(outputs)
    );

endmodule
