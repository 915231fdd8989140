// Comla model file bench

`timescale 1ps / 1fs

module comla_pa_tb #(
    parameter PARAM_DIR = "model/params",
    parameter CORNER    = "tt",
    parameter real   STEP_PS   = 71.0
);

  logic [1:0] bo;
  real in_i, in_q, out_i, out_q, icc;

  comla_pa #(.PARAM_DIR(PARAM_DIR), .CORNER(CORNER)) dut (
      .bo(bo), .in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q), .icc(icc)
  );

  // Each input line holds "bo in_i in_q", and each output line
  // "out_i out_q icc" for the same sample.
  initial begin : run
    string in_path, out_path;
    int    source, sink, count, samples, code;

    if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "comla_pa_tb: give +in=FILE and +out=FILE");
    source = $fopen(in_path, "r");
    if (source == 0) $fatal(1, "comla_pa_tb: cannot read %s", in_path);
    sink = $fopen(out_path, "w");
    if (sink == 0) $fatal(1, "comla_pa_tb: cannot write %s", out_path);

    // wait for the parameter records
    wait (dut.loaded);
    samples = 0;
    forever begin
      count = $fscanf(source, "%d %f %f\n", code, in_i, in_q);
      if (count != 3) break;
      bo = code[1:0];
      #(STEP_PS);
      $fdisplay(sink, "%.12e %.12e %.12e", out_i, out_q, icc);
      samples++;
    end
    if (!$feof(source)) $fatal(1, "comla_pa_tb: %s: unreadable sample after %0d", in_path, samples);
    $fclose(source);
    $fclose(sink);
    $display("comla_pa_tb: %0d samples, corner %0s", samples, CORNER);
    $finish;
  end

endmodule
