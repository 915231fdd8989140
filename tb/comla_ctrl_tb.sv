// Controller logic bench

`timescale 1ns / 1ps

module comla_ctrl_tb;

    localparam int SETTLE_CYCLES = 14;
    localparam int REQUEST_LATENCY = 4;
    localparam int CONVERGE_CYCLES = REQUEST_LATENCY + 3 * SETTLE_CYCLES + 2;
    localparam int RANDOM_CYCLES = 4000;

    localparam real GAIN_TOLERANCE_DB = 0.5;
    localparam real ICC_TOLERANCE = 0.05;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       burst;
    logic [1:0] level;
    logic [1:0] bo;
    real        in_i;
    real        in_q;
    real        out_i;
    real        out_q;
    real        icc;

    logic [1:0] code;
    real        code_out_i;
    real        code_out_q;
    real        code_icc;

    integer seed = 7321;

    // Failure counts by check
    integer bad_code = 0;
    integer bad_jump = 0;
    integer bad_wait = 0;
    integer bad_burst = 0;
    integer bad_reset = 0;
    integer bad_reference = 0;
    integer bad_converge = 0;
    integer bad_model = 0;
    integer failures;
    integer bad_coverage = 0;
    integer steps = 0;
    integer held_by_burst = 0;
    integer illegal_samples = 0;
    integer model_checks [0:3];

    comla_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk), .rst_n(rst_n), .burst(burst), .level(level), .bo(bo)
    );

    comla_pa #(.CORNER("tt")) pa (
        .bo(bo), .in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q), .icc(icc)
    );

    comla_pa #(.CORNER("tt")) pa_codes (
        .bo(code), .in_i(in_i), .in_q(in_q), .out_i(code_out_i), .out_q(code_out_q), .icc(code_icc)
    );

    always #0.5 clk = ~clk;

    // Reference: the last legal level takes REQUEST_LATENCY edges to reach the
    // step decision, steps need SETTLE_CYCLES edges since the previous step
    // or the release of the internal reset, two edges after rst_n rises, and
    // burst sampled low at the edge before.
    integer     edge_count = 0;
    integer     release_count = 0;
    integer     last_change = 0;
    integer     last_step;
    logic [1:0] legal;
    logic [1:0] history [0:REQUEST_LATENCY-1];
    logic       burst_before;
    logic       burst_sampled;
    logic [1:0] expected;

    task automatic reference_reset();
        release_count = 0;
        legal = 2'd0;
        for (int i = 0; i < REQUEST_LATENCY; i++) history[i] = 2'd0;
        burst_before = 1'b0;
        burst_sampled = 1'b0;
        expected = 2'd0;
    endtask

    initial reference_reset();

    always @(negedge rst_n) reference_reset();

    always @(posedge clk) begin
        edge_count = edge_count + 1;
        burst_before = burst_sampled;
        burst_sampled = burst;
        if (!rst_n) begin
            reference_reset();
        end else if (release_count < 2) begin
            release_count = release_count + 1;
            last_step = edge_count;
            last_change = edge_count;
        end else begin
            if (edge_count - last_step >= SETTLE_CYCLES && burst_before
                    && expected != history[REQUEST_LATENCY-1])
                held_by_burst = held_by_burst + 1;
            if (level === 2'd3) illegal_samples = illegal_samples + 1;
            if (edge_count - last_step >= SETTLE_CYCLES && !burst_before
                    && expected != history[REQUEST_LATENCY-1]) begin
                expected = (history[REQUEST_LATENCY-1] > expected) ? expected + 2'd1 : expected - 2'd1;
                last_step = edge_count;
            end
            if (level !== 2'd3) legal = level;
            for (int i = REQUEST_LATENCY - 1; i > 0; i--) history[i] = history[i-1];
            history[0] = legal;
        end
    end

    // Checks of bo between clock edges. The release of the internal reset
    // counts as a step for the wait.
    logic [1:0] bo_before = 2'd0;
    integer     stable_cycles = 0;

    always @(negedge clk) begin
        if ($isunknown(bo) || bo == 2'd3) begin
            bad_code = bad_code + 1;
            if (bad_code <= 5) $display("FAIL code: bo = %b at %t", bo, $realtime);
        end else begin
            if (!rst_n && bo != 2'd0) begin
                bad_reset = bad_reset + 1;
                $display("FAIL reset: bo = %0d in reset at %t", bo, $realtime);
            end
            if (bo != expected) begin
                bad_reference = bad_reference + 1;
                if (bad_reference <= 5)
                    $display("FAIL reference: bo = %0d, expected %0d at %t", bo, expected, $realtime);
            end
            if (rst_n && bo != bo_before) begin
                steps = steps + 1;
                if (bo > bo_before + 2'd1 || bo_before > bo + 2'd1) begin
                    bad_jump = bad_jump + 1;
                    $display("FAIL jump: bo %0d to %0d at %t", bo_before, bo, $realtime);
                end
                if (edge_count - last_change < SETTLE_CYCLES) begin
                    bad_wait = bad_wait + 1;
                    $display("FAIL wait: step %0d cycles after the last at %t", edge_count - last_change, $realtime);
                end
                if (burst_before) begin
                    bad_burst = bad_burst + 1;
                    $display("FAIL burst: step during a burst at %t", $realtime);
                end
                last_change = edge_count;
            end
            stable_cycles = (bo == bo_before) ? stable_cycles + 1 : 0;
            bo_before = bo;
        end
    end

    // Check the model once bo has settled, a quarter cycle after the drive
    // may have changed
    always @(negedge clk) begin
        #0.25;
        if (rst_n && !$isunknown(bo) && stable_cycles >= SETTLE_CYCLES)
            check_model(bo, out_i, out_q, icc, "controller");
    end

    // Expected model figures at tt: gain_db and icc_idle_ma of the records
    // model/params/tt_bo00.txt, tt_bo01.txt and tt_bo10.txt
    function automatic real expected_gain_db(input logic [1:0] value);
        case (value)
            2'b00:   return 15.658;
            2'b01:   return 15.323;
            default: return 14.987;
        endcase
    endfunction

    function automatic real expected_icc(input logic [1:0] value);
        case (value)
            2'b00:   return 21.960e-3;
            2'b01:   return 16.708e-3;
            default: return 14.052e-3;
        endcase
    endfunction

    function automatic real gain_db(input real o_i, input real o_q);
        return 10.0 * $log10((o_i * o_i + o_q * o_q) / (in_i * in_i + in_q * in_q));
    endfunction

    task automatic check_model(input logic [1:0] value, input real o_i, input real o_q, input real current,
                               input string where);
        real gain;
        real want_icc;
        real want_gain;
        gain = gain_db(o_i, o_q);
        want_icc = expected_icc(value);
        want_gain = expected_gain_db(value);
        model_checks[value] = model_checks[value] + 1;
        if (current < want_icc * (1.0 - ICC_TOLERANCE) || current > want_icc * (1.0 + ICC_TOLERANCE)) begin
            bad_model = bad_model + 1;
            if (bad_model <= 5)
                $display("FAIL model (%s): icc %.3f mA at bo = %0d, expected %.3f mA", where,
                         current * 1e3, value, want_icc * 1e3);
        end
        if (gain < want_gain - GAIN_TOLERANCE_DB || gain > want_gain + GAIN_TOLERANCE_DB) begin
            bad_model = bad_model + 1;
            if (bad_model <= 5)
                $display("FAIL model (%s): gain %.2f dB at bo = %0d, expected %.2f dB", where, gain, value, want_gain);
        end
    endtask

    // Stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic request(input logic [1:0] value);
        @(negedge clk);
        level = value;
    endtask

    task automatic expect_bo(input logic [1:0] value, input string what);
        if (bo !== value) begin
            bad_converge = bad_converge + 1;
            $display("FAIL %s: bo = %b, expected %0d at %t", what, bo, value, $realtime);
        end
    endtask

    task automatic go_to(input logic [1:0] value, input string what);
        request(value);
        cycles(CONVERGE_CYCLES);
        expect_bo(value, what);
    endtask

    // Hold reset with unknown inputs, release it off the clock edge
    task automatic reset_pulse(input real release_offset);
        rst_n = 1'b0;
        burst = 1'bx;
        level = 2'bxx;
        cycles(5);
        repeat (5) begin
            @(negedge clk);
            burst = $random(seed);
            level = $random(seed);
        end
        @(negedge clk);
        burst = 1'b0;
        level = 2'd0;
        #(release_offset);
        rst_n = 1'b1;
    endtask

    // Small-signal drive for the model
    task automatic drive(input real amplitude, input real phase);
        in_i = amplitude * $cos(phase);
        in_q = amplitude * $sin(phase);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        for (int i = 0; i < 4; i++) model_checks[i] = 0;
        drive(0.02, 0.3);

        $display("model: comla_pa at tt");
        $display("power-up reset");
        reset_pulse(0.3);
        cycles(2 * SETTLE_CYCLES);
        expect_bo(2'd0, "full bias after reset");

        $display("level changes");
        go_to(2'd1, "step to 1");
        go_to(2'd2, "step to 2");
        go_to(2'd0, "two steps down");
        go_to(2'd2, "two steps up");
        drive(0.03, -1.2);

        $display("illegal requests");
        request(2'd3);
        cycles(CONVERGE_CYCLES);
        expect_bo(2'd2, "illegal request at rest");
        request(2'd0);
        cycles(REQUEST_LATENCY + 2);
        request(2'd3);
        cycles(CONVERGE_CYCLES);
        expect_bo(2'd0, "illegal request during a change");
        request(2'd1);
        request(2'd3);
        cycles(CONVERGE_CYCLES);
        expect_bo(2'd1, "illegal request right after a request");

        $display("bursts");
        request(2'd2);
        cycles(2);
        burst = 1'b1;
        cycles(60);
        expect_bo(2'd1, "hold during a burst");
        burst = 1'b0;
        cycles(CONVERGE_CYCLES);
        expect_bo(2'd2, "change after a burst");
        request(2'd0);
        repeat (30) begin
            @(negedge clk);
            burst = ($random(seed) & 3) != 0;
        end
        burst = 1'b0;
        cycles(CONVERGE_CYCLES);
        expect_bo(2'd0, "change between short bursts");

        $display("reset during a change");
        go_to(2'd1, "step to 1");
        request(2'd0);
        cycles(REQUEST_LATENCY + 2);
        #0.2;
        reset_pulse(0.6);
        expect_bo(2'd0, "full bias in reset");
        request(2'd2);
        cycles(SETTLE_CYCLES);
        expect_bo(2'd0, "wait after reset");
        cycles(CONVERGE_CYCLES);
        expect_bo(2'd2, "change after reset");

        $display("random requests and bursts, %0d cycles", RANDOM_CYCLES);
        repeat (RANDOM_CYCLES) begin
            @(negedge clk);
            if (($random(seed) & 15) == 0) level = $random(seed);
            if (($random(seed) & 31) == 0) burst = ~burst;
            if (($random(seed) & 255) == 0) drive(0.005 + 0.025 * (($random(seed) & 255) / 255.0), $random(seed) / 1.0e9);
        end
        burst = 1'b0;
        go_to(2'd1, "settle after random run");

        $display("model at every controller code");
        for (int value = 0; value < 3; value++) begin
            code = value;
            #0.1;
            check_model(code, code_out_i, code_out_q, code_icc, "code sweep");
        end
        check_codes();

        for (int value = 0; value < 3; value++) begin
            if (model_checks[value] == 0) begin
                bad_model = bad_model + 1;
                $display("FAIL model: the controller never held bo = %0d long enough to check", value);
            end
        end

        // Require the cases that the checks are for
        if (steps == 0 || held_by_burst == 0 || illegal_samples == 0) begin
            bad_coverage = bad_coverage + 1;
            $display("FAIL coverage: a step, a step held by a burst or an illegal request never occurred");
        end

        failures = bad_code + bad_jump + bad_wait + bad_burst + bad_reset + bad_reference
                 + bad_converge + bad_model + bad_coverage;
        $display("steps %0d, cycles with a step held by a burst %0d, illegal requests sampled %0d",
                 steps, held_by_burst, illegal_samples);
        $display("checks failed: code %0d, jump %0d, wait %0d, burst %0d, reset %0d, reference %0d, converge %0d, model %0d, coverage %0d",
                 bad_code, bad_jump, bad_wait, bad_burst, bad_reset, bad_reference, bad_converge, bad_model, bad_coverage);
        $display("failures = %0d", failures);
        $finish;
    end

    // Gain falls with each code
    task automatic check_codes();
        real gain [0:2];
        for (int value = 0; value < 3; value++) begin
            code = value;
            #0.1;
            gain[value] = gain_db(code_out_i, code_out_q);
        end
        if (!(gain[1] < gain[0] && gain[2] < gain[1])) begin
            bad_model = bad_model + 1;
            $display("FAIL model: gain %.2f, %.2f, %.2f dB does not fall with the code", gain[0], gain[1], gain[2]);
        end
    endtask

    // Stop a run that hangs
    initial begin
        #50000;
        $fatal(1, "logic bench timed out");
    end

endmodule
