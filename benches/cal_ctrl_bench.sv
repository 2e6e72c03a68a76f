// Calibration logic testbench
`timescale 1ns / 1ps

module cal_ctrl_bench;

    import model_parameters::*;

    localparam real PERIOD_NS = 25.0;
    localparam real FIRST_RISE_NS = 0.55;
    localparam real PI = 3.141592653589793;
    localparam int WAIT_PERIODS = 16;
    localparam int MID_CODE = 16;
    localparam int TOP_CODE = 31;
    localparam int MIDDLE_SEGMENT = 8;
    localparam int TRIAL_CHANGES = 4;
    localparam int LAST_VOTE = 8;
    localparam int SETTLE_PERIODS = 20;
    localparam int PRINTED_FAILURES = 200;

    // Watchdogs, in clock periods
    localparam int CALIBRATION_LIMIT = 200;
    localparam int RUN_LIMIT = 150000;

    // Place each crossing half a step from its neighbours with a decision noise of a third of a step, so
    // that one conversion at either code next to it reads wrong with probability Q(1.5) = 6.7 % and a
    // majority of three with 1.3 %. Of 2000 channel searches about 51 then end off the code found without
    // noise (standard deviation 7), and about 258 if one conversion decided each bit. More than 80 fails.
    localparam int NOISY_RUNS = 1000;
    localparam real NOISY_SIGMA_STEPS = 1.0 / 3.0;
    localparam int NOISY_MISS_LIMIT = 80;
    localparam real FLIP_SHARE_MIN = 0.02;

    // A wrong majority moves the end of the search by one code only where a trial code lies within the
    // noise of the crossing, so the residual stays within 3 sigma of the noise-free range of -1 step to 0.
    localparam real ALLOWANCE_SIGMA = 3.0;
    localparam int MISMATCH_SEEDS = 20;

    logic clk, rst_n, chan;
    logic cal_short, cal_done;
    logic [4:0] trim_a, trim_b;
    logic [32:0] fine_a, fine_b;
    logic upset_a, upset_b;
    real vin, vin_a, vin_b;
    real offset_a, offset_b;
    real lsb_v;
    int segment;

    string parameter_file;
    real nominal_comparator_noise_uv, nominal_sampling_noise_uv;

    // Short the channel inputs to common mode while calibrating, as the model does, and add each
    // channel's offset there: an input lower by x LSB puts the midscale transition x LSB higher.
    assign vin_a = (cal_short ? 0.0 : vin) - offset_a * lsb_v;
    assign vin_b = (cal_short ? 0.0 : vin) - offset_b * lsb_v;

    channel_toggle toggle (
        .clk(clk),
        .rst_n(rst_n),
        .chan(chan)
    );

    fine_channel #(
        .BLOCK(2)
    ) channel_a (
        .clk(clk),
        .sampling(~chan),
        .bank_on(chan),
        .vin(vin_a),
        .segment(segment),
        .trim_code(trim_a),
        .fine(fine_a)
    );

    fine_channel #(
        .BLOCK(3)
    ) channel_b (
        .clk(clk),
        .sampling(chan),
        .bank_on(~chan),
        .vin(vin_b),
        .segment(segment),
        .trim_code(trim_b),
        .fine(fine_b)
    );

    cal_ctrl logic_under_test (
        .clk(clk),
        .rst_n(rst_n),
        .fine_a16(fine_a[16] ^ upset_a),
        .fine_b16(fine_b[16] ^ upset_b),
        .cal_short(cal_short),
        .trim_a(trim_a),
        .trim_b(trim_b),
        .cal_done(cal_done)
    );

    // Clock as in the model bench
    initial begin
        clk = 1'b0;
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Large input sine, kept out by the short
    int total_edges = 0;

    initial vin = 0.0;

    always @(negedge clk) vin = 0.25 * $sin(2 * PI * 0.1237 * total_edges);

    // Checks and their cases
    string case_name = "start";
    int checks = 0;
    int failures = 0;
    int case_checks, case_failures;

    task automatic check(input bit ok, input string message);
        checks++;
        case_checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            if (failures <= PRINTED_FAILURES)
                $display("cal_ctrl_bench: FAIL %s at %.1f ns: %s", case_name, $realtime, message);
            else if (failures == PRINTED_FAILURES + 1)
                $display("cal_ctrl_bench: further failures are counted, not printed");
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
        $display("cal_ctrl_bench: case %s", name);
    endtask

    task automatic end_case();
        $display("cal_ctrl_bench: case %s: %0d checks, %0d failed, %s", case_name, case_checks, case_failures,
                 case_failures == 0 ? "pass" : "FAIL");
    endtask

    // End the run with its result line
    task automatic stop_run();
        $display("cal_ctrl_bench: %0d checks in %0d clock periods", checks, total_edges);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Watch the outputs 2 ns after each rise, once the channels have latched
    int edges = 0;
    int changes, last_change, fourth_change, since_change;
    bit done_before;
    logic [4:0] last_a, last_b, final_a, final_b;
    int upset_vote = 0;

    always @(negedge rst_n) edges = 0;

    always @(posedge clk) begin
        total_edges++;
        if (rst_n === 1'b1) edges++;
        #2;
        watch();
        if (total_edges > RUN_LIMIT) begin
            check(1'b0, $sformatf("watchdog: the bench ran past %0d clock periods", RUN_LIMIT));
            stop_run();
        end
    end

    task automatic watch();
        logic [11:0] outputs;

        // Gather the outputs first: Icarus 13 takes $isunknown of a concatenation as unknown
        outputs = {cal_short, trim_a, trim_b, cal_done};
        check(!$isunknown(outputs),
              $sformatf("unknown output: cal_short %b, trim_a %b, trim_b %b, cal_done %b", cal_short, trim_a,
                        trim_b, cal_done));

        // Reset state
        if (rst_n !== 1'b1) begin
            check(cal_short === 1'b1 && trim_a === 5'(MID_CODE) && trim_b === 5'(MID_CODE) && cal_done === 1'b0,
                  $sformatf("in reset: cal_short %b, trim_a %0d, trim_b %0d, cal_done %b", cal_short, trim_a,
                            trim_b, cal_done));
            done_before = 1'b0;
            changes = 0;
            last_change = WAIT_PERIODS;
            fourth_change = 0;
            since_change = 0;
            last_a = trim_a;
            last_b = trim_b;
            upset_a = 1'b0;
            upset_b = 1'b0;
            return;
        end

        // Short until cal_done
        check(cal_short === ~cal_done,
              $sformatf("cal_short %b with cal_done %b, %0d periods after the reset", cal_short, cal_done, edges));

        if (done_before) begin
            check(cal_done === 1'b1 && trim_a === final_a && trim_b === final_b,
                  $sformatf("after cal_done: cal_done %b, trim_a %0d (was %0d), trim_b %0d (was %0d)", cal_done,
                            trim_a, final_a, trim_b, final_b));
        end else begin
            // Trim codes held for three votes
            if (edges == WAIT_PERIODS) since_change = 0;
            else since_change++;
            if (trim_a !== last_a || trim_b !== last_b) begin
                check(edges - last_change >= LAST_VOTE + 1,
                      $sformatf("trim codes %0d and %0d set %0d periods after the previous change (needs %0d)",
                                trim_a, trim_b, edges - last_change, LAST_VOTE + 1));
                changes++;
                if (changes == TRIAL_CHANGES) fourth_change = edges;
                last_change = edges;
                since_change = 0;
            end

            // No cal_done before the last votes
            if (cal_done === 1'b1) begin
                check(changes >= TRIAL_CHANGES && edges - fourth_change >= LAST_VOTE + 1,
                      $sformatf("cal_done after %0d trim changes, %0d periods after the fourth", changes,
                                edges - fourth_change));
                done_before = 1'b1;
                final_a = trim_a;
                final_b = trim_b;
            end
        end
        last_a = trim_a;
        last_b = trim_b;

        // Upset of one vote
        upset_a = upset_vote != 0 && !done_before && edges >= WAIT_PERIODS && since_change == upset_vote;
        upset_b = upset_a;
    endtask

    // Count single conversions read wrong next to the crossing
    bit count_flips = 1'b0;
    int near_target_a, near_target_b;
    int near_reads = 0;
    int near_flips = 0;

    always @(negedge clk) begin
        if (count_flips && rst_n === 1'b1 && !done_before && edges >= WAIT_PERIODS && since_change >= 3) begin
            if (trim_a == near_target_a || trim_a == near_target_a + 1) begin
                near_reads++;
                if (fine_a[16] !== (channel_a.midscale_offset(trim_a) + offset_a < 0.0)) near_flips++;
            end
            if (trim_b == near_target_b || trim_b == near_target_b + 1) begin
                near_reads++;
                if (fine_b[16] !== (channel_b.midscale_offset(trim_b) + offset_b < 0.0)) near_flips++;
            end
        end
    end

    // Midscale transition of channel A (0) or B (1)
    function automatic real residual(input int which, input int code);
        if (which == 0) return channel_a.midscale_offset(5'(code)) + offset_a;
        return channel_b.midscale_offset(5'(code)) + offset_b;
    endfunction

    function automatic real model_offset(input int which, input int code);
        if (which == 0) return channel_a.midscale_offset(5'(code));
        return channel_b.midscale_offset(5'(code));
    endfunction

    // Offset that puts the crossing halfway above a code, where a search free of noise ends
    function automatic real between(input int which, input int code);
        real low, high;
        low = model_offset(which, code);
        if (code < TOP_CODE) high = model_offset(which, code + 1);
        else high = low + (low - model_offset(which, code - 1));
        return -(low + high) / 2;
    endfunction

    function automatic real min_of(input real a, input real b);
        return a < b ? a : b;
    endfunction

    function automatic real max_of(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // Largest trim step
    function automatic real largest_step(input int which);
        real step;
        step = 0.0;
        for (int code = 0; code < TOP_CODE; code++)
            if (model_offset(which, code + 1) - model_offset(which, code) > step)
                step = model_offset(which, code + 1) - model_offset(which, code);
        return step;
    endfunction

    // Decision noise of one conversion
    function automatic real decision_sigma();
        real comparator, sampling;
        comparator = 1.0e-3 * comparator_noise_uv / (core_gain * lsb_mv);
        sampling = 1.0e-3 * sampling_noise_uv / lsb_mv;
        return $sqrt(comparator * comparator + sampling * sampling);
    endfunction

    // Set the noise before a draw
    task automatic set_noise(input real comparator_uv, input real sampling_uv);
        comparator_noise_uv = comparator_uv;
        sampling_noise_uv = sampling_uv;
    endtask

    // Reset and draw a seed
    task automatic enter_reset(input int seed);
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        offset_a = 0.0;
        offset_b = 0.0;
        channel_a.draw_mismatch(seed, 1'b1);
        channel_b.draw_mismatch(seed, 1'b1);
    endtask

    // Wait for cal_done
    task automatic wait_done();
        int waited;
        waited = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            #3;
            waited++;
            if (waited > CALIBRATION_LIMIT) begin
                check(1'b0, $sformatf("watchdog: no cal_done %0d periods after the reset", CALIBRATION_LIMIT));
                stop_run();
            end
        end
    endtask

    // Release the reset and calibrate
    task automatic calibrate(output int code_a, output int code_b);
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 5);
        rst_n = 1'b1;
        wait_done();
        repeat (SETTLE_PERIODS) @(posedge clk);
        #3;
        code_a = trim_a;
        code_b = trim_b;
    endtask

    // Calibrate onto two codes
    task automatic exact_codes(input int seed, input int target_a, input int target_b);
        int code_a, code_b;
        enter_reset(seed);
        offset_a = between(0, target_a);
        offset_b = between(1, target_b);
        calibrate(code_a, code_b);
        check(code_a == target_a, $sformatf("channel A ends at code %0d, not %0d", code_a, target_a));
        check(code_b == target_b, $sformatf("channel B ends at code %0d, not %0d", code_b, target_b));
    endtask

    // Calibrate past the range ends
    task automatic pinned(input int seed, input real beyond_low, input real beyond_high);
        int code_a, code_b;
        enter_reset(seed);
        offset_a = -model_offset(0, 0) + beyond_low;
        offset_b = -model_offset(1, TOP_CODE) - beyond_high;
        calibrate(code_a, code_b);
        check(code_a == 0, $sformatf("channel A, %.3f LSB above code 0, ends at code %0d, not 0", beyond_low,
                                     code_a));
        check(code_b == TOP_CODE, $sformatf("channel B, %.3f LSB below code 31, ends at code %0d, not 31",
                                            beyond_high, code_b));
    endtask

    // Check a residual
    task automatic check_residual(input string channel, input int which, input int code, input real allowance);
        real found, step;
        found = residual(which, code);
        step = largest_step(which);
        check(found >= -(step + allowance) && found <= allowance,
              $sformatf("channel %s ends at code %0d with %.3f LSB, outside %.3f to %.3f LSB", channel, code, found,
                        -(step + allowance), allowance));
    endtask

    initial begin
        int code_a, code_b, misses, target_a, target_b;
        real sigma, allowance, lowest, highest;
        int reset_edges[8];
        int first_a[8], first_b[8], second_a[8], second_b[8];

        rst_n = 1'b0;
        upset_a = 1'b0;
        upset_b = 1'b0;
        offset_a = 0.0;
        offset_b = 0.0;
        segment = MIDDLE_SEGMENT;
        lsb_v = 0.0;
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "cal_ctrl_bench: +params= is missing");
        load(parameter_file);
        lsb_v = 1.0e-3 * lsb_mv;
        nominal_comparator_noise_uv = comparator_noise_uv;
        nominal_sampling_noise_uv = sampling_noise_uv;
        $display("cal_ctrl_bench: parameters from %s, trim step up to %.4f LSB", parameter_file, largest_step(0));

        // Every code, noise off
        begin_case("code_sweep");
        set_noise(0.0, 0.0);
        for (int code = 0; code <= TOP_CODE; code++) exact_codes(10 + code, code, TOP_CODE - code);
        end_case();

        // Past both range ends
        begin_case("past_the_ends");
        pinned(50, 0.5 * largest_step(0), 0.5 * largest_step(1));
        pinned(51, largest_step(0), largest_step(1));
        pinned(52, 3.0, 3.0);
        pinned(53, 10.0, 10.0);
        end_case();

        // One wrong reading per bit
        begin_case("one_wrong_reading");
        for (int vote = 4; vote <= LAST_VOTE; vote += 2) begin
            upset_vote = vote;
            exact_codes(60 + vote, 5, 26);
            exact_codes(70 + vote, 22, 9);
            exact_codes(80 + vote, 0, TOP_CODE);
        end
        upset_vote = 0;
        end_case();

        // Reset during and after the search
        begin_case("reset_in_search");
        reset_edges = '{5, 21, 27, 40, 49, 60, 61, 70};
        first_a = '{7, 3, 30, 12, 25, 1, 19, 8};
        first_b = '{25, 28, 2, 19, 6, 30, 11, 23};
        second_a = '{22, 29, 4, 20, 10, 27, 0, 15};
        second_b = '{3, 6, 26, 9, 21, 4, 31, 17};
        for (int i = 0; i < 8; i++) begin
            enter_reset(200 + i);
            offset_a = between(0, first_a[i]);
            offset_b = between(1, first_b[i]);
            repeat (3) @(posedge clk);
            #(PERIOD_NS / 5);
            rst_n = 1'b1;
            while (edges < reset_edges[i]) begin
                @(posedge clk);
                #1;
            end
            #6;
            rst_n = 1'b0;
            #1;
            check(cal_short === 1'b1 && trim_a === 5'(MID_CODE) && trim_b === 5'(MID_CODE) && cal_done === 1'b0,
                  $sformatf("1 ns after a reset at period %0d: cal_short %b, trim_a %0d, trim_b %0d, cal_done %b",
                            reset_edges[i], cal_short, trim_a, trim_b, cal_done));
            offset_a = between(0, second_a[i]);
            offset_b = between(1, second_b[i]);
            calibrate(code_a, code_b);
            check(code_a == second_a[i],
                  $sformatf("after a reset at period %0d channel A ends at code %0d, not %0d", reset_edges[i], code_a,
                            second_a[i]));
            check(code_b == second_b[i],
                  $sformatf("after a reset at period %0d channel B ends at code %0d, not %0d", reset_edges[i], code_b,
                            second_b[i]));
        end
        end_case();

        // Mismatch seeds, nominal noise
        begin_case("mismatch_seeds");
        set_noise(nominal_comparator_noise_uv, nominal_sampling_noise_uv);
        sigma = decision_sigma();
        allowance = ALLOWANCE_SIGMA * sigma;
        lowest = 1.0e9;
        highest = -1.0e9;
        for (int seed = 1; seed <= MISMATCH_SEEDS; seed++) begin
            enter_reset(seed);
            calibrate(code_a, code_b);
            check_residual("A", 0, code_a, allowance);
            check_residual("B", 1, code_b, allowance);
            lowest = min_of(lowest, min_of(residual(0, code_a), residual(1, code_b)));
            highest = max_of(highest, max_of(residual(0, code_a), residual(1, code_b)));
        end
        $display("cal_ctrl_bench: mismatch_seeds: decision noise %.4f LSB, allowance %.4f LSB, residuals %.4f to %.4f LSB",
                 sigma, allowance, lowest, highest);
        end_case();

        // Noisy comparator
        begin_case("noisy_comparator");
        sigma = NOISY_SIGMA_STEPS * largest_step(0);
        set_noise(1.0e3 * core_gain * lsb_mv * $sqrt(sigma * sigma - (1.0e-3 * nominal_sampling_noise_uv / lsb_mv) ** 2),
                  nominal_sampling_noise_uv);
        sigma = decision_sigma();
        allowance = ALLOWANCE_SIGMA * sigma;
        misses = 0;
        lowest = 1.0e9;
        highest = -1.0e9;
        near_reads = 0;
        near_flips = 0;
        for (int run = 0; run < NOISY_RUNS; run++) begin
            target_a = 1 + run % 30;
            target_b = 30 - (run * 7) % 30;
            enter_reset(1000 + run);
            offset_a = between(0, target_a);
            offset_b = between(1, target_b);
            near_target_a = target_a;
            near_target_b = target_b;
            count_flips = 1'b1;
            calibrate(code_a, code_b);
            count_flips = 1'b0;
            check_residual("A", 0, code_a, allowance);
            check_residual("B", 1, code_b, allowance);
            misses += (code_a != target_a) + (code_b != target_b);
            lowest = min_of(lowest, min_of(residual(0, code_a), residual(1, code_b)));
            highest = max_of(highest, max_of(residual(0, code_a), residual(1, code_b)));
        end
        $display("cal_ctrl_bench: noisy_comparator: comparator noise %.0f uV, decision noise %.4f LSB, allowance %.4f LSB",
                 comparator_noise_uv, sigma, allowance);
        $display("cal_ctrl_bench: noisy_comparator: %0d of %0d single conversions next to the crossing read wrong",
                 near_flips, near_reads);
        $display("cal_ctrl_bench: noisy_comparator: %0d of %0d searches off the noise-free code, residuals %.4f to %.4f LSB",
                 misses, 2 * NOISY_RUNS, lowest, highest);
        check(near_reads > 0 && near_flips >= FLIP_SHARE_MIN * near_reads,
              $sformatf("only %0d of %0d single conversions next to the crossing read wrong, the case needs %.0f %%",
                        near_flips, near_reads, 100 * FLIP_SHARE_MIN));
        check(misses <= NOISY_MISS_LIMIT,
              $sformatf("%0d of %0d searches end off the noise-free code, more than %0d", misses, 2 * NOISY_RUNS,
                        NOISY_MISS_LIMIT));
        set_noise(nominal_comparator_noise_uv, nominal_sampling_noise_uv);
        end_case();

        stop_run();
    end

endmodule
