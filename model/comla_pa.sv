// Comla real-number model

module comla_pa #(
    parameter PARAM_DIR = "model/params",
    parameter CORNER    = "tt"
) (
    input  logic [1:0] bo,
    input  real        in_i, in_q,
    output real        out_i, out_q,
    output real        icc
);

  localparam real PI = 3.14159265358979323846;

  // fitted set of each bo code, from PARAM_DIR/CORNER_boXX.txt
  real gain_db      [4];
  real asat_v       [4];
  real smoothness_p [4];
  real ampm_deg     [4];
  real icc_idle_ma  [4];
  real icc_rise_ma  [4];
  real icc_exponent [4];
  bit  fitted       [4];
  bit  loaded = 0;

  function automatic string record_path(input logic [1:0] code);
    return $sformatf("%0s/%0s_bo%b.txt", PARAM_DIR, CORNER, code);
  endfunction

  // Read every record that exists. Codes 01 and 10 may have no fitted set
  // yet, which is an error only once they are selected.
  initial begin : read_records
    int    file, count, found;
    string line, name, path;
    real   value;

    for (int code = 0; code < 3; code++) begin
      path = record_path(code[1:0]);
      file = $fopen(path, "r");
      if (file == 0) continue;
      found = 0;
      while (!$feof(file)) begin
        line = "";
        count = $fgets(line, file);
        if (count == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
        if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "comla_pa: %s: unreadable line '%s'", path, line);
        if      (name == "gain_db")      gain_db[code] = value;
        else if (name == "asat_v")       asat_v[code] = value;
        else if (name == "smoothness_p") smoothness_p[code] = value;
        else if (name == "ampm_deg")     ampm_deg[code] = value;
        else if (name == "icc_idle_ma")  icc_idle_ma[code] = value;
        else if (name == "icc_rise_ma")  icc_rise_ma[code] = value;
        else if (name == "icc_exponent") icc_exponent[code] = value;
        else $fatal(1, "comla_pa: %s: unknown name '%s'", path, name);
        found++;
      end
      $fclose(file);
      if (found != 7) $fatal(1, "comla_pa: %s: %0d values, 7 expected", path, found);
      if (asat_v[code] <= 0.0 || smoothness_p[code] <= 0.0) $fatal(1, "comla_pa: %s: asat_v and smoothness_p must be positive", path);
      fitted[code] = 1;
    end
    if (!fitted[0]) $fatal(1, "comla_pa: no record %s", record_path(2'b00));
    loaded = 1;
  end

  real magnitude, linear, ratio, magnitude_out, shift, cosine, sine;

  always @* begin
    out_i = 0.0;
    out_q = 0.0;
    icc   = 0.0;
    if (loaded && !$isunknown(bo)) begin
      if (bo == 2'b11) $fatal(1, "comla_pa: bo = 11 is not a controller code");
      if (!fitted[bo]) $fatal(1, "comla_pa: bo = %b has no fitted set (%s)", bo, record_path(bo));

      // Rapp AM-AM on the output amplitude G|in|
      magnitude     = $sqrt(in_i * in_i + in_q * in_q);
      linear        = $pow(10.0, gain_db[bo] / 20.0) * magnitude;
      ratio         = $pow(linear / asat_v[bo], 2.0 * smoothness_p[bo]);
      magnitude_out = linear / $pow(1.0 + ratio, 1.0 / (2.0 * smoothness_p[bo]));

      // AM-PM, which moves the phase by ampm_deg as the output saturates
      shift = ampm_deg[bo] * PI / 180.0 * ratio / (1.0 + ratio);
      if (magnitude > 0.0) begin
        cosine = in_i / magnitude;
        sine   = in_q / magnitude;
      end else begin
        cosine = 1.0;
        sine   = 0.0;
      end
      out_i = magnitude_out * (cosine * $cos(shift) - sine * $sin(shift));
      out_q = magnitude_out * (sine * $cos(shift) + cosine * $sin(shift));

      // vcc current, rising from idle towards saturation
      icc = 1e-3 * (icc_idle_ma[bo] + icc_rise_ma[bo] * $pow(magnitude_out / asat_v[bo], icc_exponent[bo]));
    end
  end

endmodule
