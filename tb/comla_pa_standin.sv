// Testbench-only stand-in for comla_pa

`timescale 1ns / 1ps

// Same ports as the real-number model, for the controller bench until the
// model itself is wired in. The gain at full bias is the S-parameter run's
// S21 at tt on the extracted layout, the currents are the idle run's at tt
// with the output stage scaled to 2/3 and 1/2 of its reference, and the gain
// is assumed to follow the output-stage current. Code 11 behaves as 10.
module comla_pa_standin (
    input  logic [1:0] bo,
    input  real        in_i,
    input  real        in_q,
    output real        out_i,
    output real        out_q,
    output real        icc
);

    real gain_db;
    real driver_a;
    real output_a;
    real scale;

    initial begin
        driver_a = 6.00e-3;
        output_a = 15.96e-3;
    end

    always @* begin
        case (bo)
            2'b00:   scale = 1.0;
            2'b01:   scale = 2.0 / 3.0;
            default: scale = 0.5;
        endcase
        gain_db = 16.17 + 20.0 * $log10(scale);
        out_i = in_i * 10.0 ** (gain_db / 20.0);
        out_q = in_q * 10.0 ** (gain_db / 20.0);
        icc = driver_a + output_a * scale;
    end

endmodule
