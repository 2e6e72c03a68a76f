// Model testbench with calibration and records
`timescale 1ns / 1ps

module model_bench;

    import model_parameters::*;

    localparam real PERIOD_NS = 25.0;
    localparam real FIRST_RISE_NS = 0.55;
    localparam real PI = 3.141592653589793;
    localparam int LONG_SAMPLES = 4096;
    localparam int SHORT_SAMPLES = 64;
    localparam int SHORT_CYCLES = 13;
    localparam int FIRST_PERIOD = 4;

    typedef enum {QUIET, SINE, RAMP} stimulus_t;

    logic clk, rst_n, calibrate;
    logic cal_short, logic_short, cal_done;
    logic [4:0] trim_a, trim_b, logic_trim_a, logic_trim_b, fixed_trim_a, fixed_trim_b;
    logic [14:0] coarse;
    logic [32:0] fine_a, fine_b;
    logic chan;
    real vin, vin_slope;

    string parameter_file;
    int seeds, first_seed, sine_cycles, nyquist_cycles, per_code;

    // Calibration logic, or fixed trim codes as in the converter bench
    assign cal_short = calibrate ? logic_short : 1'b0;
    assign trim_a = calibrate ? logic_trim_a : fixed_trim_a;
    assign trim_b = calibrate ? logic_trim_b : fixed_trim_b;

    needle_interp_model dut (
        .vin(vin),
        .vin_slope(vin_slope),
        .clk(clk),
        .rst_n(rst_n),
        .cal_short(cal_short),
        .trim_a(trim_a),
        .trim_b(trim_b),
        .coarse(coarse),
        .fine_a(fine_a),
        .fine_b(fine_b),
        .chan(chan)
    );

    cal_ctrl calibration (
        .clk(clk),
        .rst_n(rst_n),
        .fine_a16(fine_a[16]),
        .fine_b16(fine_b[16]),
        .cal_short(logic_short),
        .trim_a(logic_trim_a),
        .trim_b(logic_trim_b),
        .cal_done(cal_done)
    );

    // Clock with its edge midpoints at 0.55 ns + n * 25 ns, as in the converter bench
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

    int period = -1;

    always @(posedge clk) period <= period + 1;

    // Stop a step that overruns its count of periods
    string step_name = "start";
    int step_start = 0;
    int step_periods = 0;

    task automatic begin_step(input string name, input int periods);
        step_name = name;
        step_start = period;
        step_periods = periods;
    endtask

    always @(posedge clk) begin
        if (step_periods > 0 && period - step_start > step_periods)
            $fatal(1, "model_bench: %s did not finish in %0d periods", step_name, step_periods);
    end

    // Source
    stimulus_t stimulus = QUIET;
    int record_first, record_samples, record_cycles;
    real record_origin, amplitude, ramp_start, ramp_slope, lsb_v;

    function automatic real source(input real time_ns);
        case (stimulus)
            SINE: return amplitude * $sin(2 * PI * record_cycles * (time_ns - record_origin)
                                          / (record_samples * PERIOD_NS));
            RAMP: return (ramp_start + ramp_slope * (time_ns - record_origin) - 128.0) * lsb_v;
            default: return 0.0;
        endcase
    endfunction

    // Drive the input with its value and slope (V/ns) at the coming sampling instant, 1 ps ahead of it, so
    // that every sample is exact without a fine time grid.
    initial begin
        vin = 0.0;
        vin_slope = 0.0;
    end

    always @(posedge clk) begin
        #(sample_delay_ns - 0.001);
        vin = source($realtime + 0.001);
        vin_slope = (source($realtime + 0.002) - source($realtime)) / 0.002;
    end

    // Read each sample's coarse bits half a period after the next rise and its channel's fine bits half a
    // period after the second
    logic [14:0] coarse_previous, read_coarse;
    logic [32:0] read_fine;
    logic chan_previous, chan_before, read_chan;
    int read_period, code;

    overlap_correction counting (
        .coarse(read_coarse),
        .fine(read_fine),
        .code(code)
    );

    always @(negedge clk) begin
        read_coarse <= coarse_previous;
        read_fine <= chan_before ? fine_b : fine_a;
        read_chan <= chan_before;
        read_period <= period - 2;
        coarse_previous <= coarse;
        chan_before <= chan_previous;
        chan_previous <= chan;
    end

    // Write the codes of the record in progress
    int record_file = 0;
    int written;

    always @(negedge clk) begin
        #2;
        if (record_file != 0 && read_period >= record_first && read_period < record_first + record_samples) begin
            $fdisplay(record_file, "%0d %0d", code, read_chan);
            written++;
        end
    end

    // Record samples in periods 4 onwards of a run whose origin is the start of period first - 4
    task automatic record(input string name, input stimulus_t kind, input int first, input int samples,
                          input int cycles);
        record_file = 0;
        record_first = first;
        record_samples = samples;
        record_cycles = cycles;
        record_origin = (first - FIRST_PERIOD) * PERIOD_NS;
        ramp_slope = 1.0 / (per_code * PERIOD_NS);
        ramp_start = -1.0 - ramp_slope * (FIRST_PERIOD * PERIOD_NS + FIRST_RISE_NS + sample_delay_ns);
        written = 0;
        begin_step(name, first - period + samples + 8);
        stimulus = kind;
        record_file = $fopen(name, "w");
        if (record_file == 0) $fatal(1, "model_bench: cannot write %s", name);
        $fdisplay(record_file, "code chan");
        wait (written == samples);
        $fclose(record_file);
        record_file = 0;
        stimulus = QUIET;
    endtask

    // First period of a record at least two periods ahead in which channel A samples
    function automatic int next_even_start();
        return period + (chan ? 3 : 2);
    endfunction

    int calibration_file;

    // Calibrate one seed and keep its trim codes and midscale offsets
    task automatic calibrate_seed(input int seed);
        real before_a, before_b, after_a, after_b;

        begin_step($sformatf("calibration of seed %0d", seed), 200);
        calibrate = 1'b1;
        rst_n = 1'b0;
        dut.draw_mismatch(seed, 1'b1);
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 5);
        rst_n = 1'b1;
        wait (cal_done);
        @(posedge clk);
        #1;

        // Read each channel's midscale transition at the middle code and at the found one
        before_a = dut.channel_a.midscale_offset(5'd16);
        before_b = dut.channel_b.midscale_offset(5'd16);
        after_a = dut.channel_a.midscale_offset(trim_a);
        after_b = dut.channel_b.midscale_offset(trim_b);
        $fdisplay(calibration_file, "%0d %0d %0d %.5f %.5f %.5f %.5f %.4e %.4e %.4f %.4f", seed, trim_a, trim_b,
                  before_a, before_b, after_a, after_b, dut.channel_a.gain_error, dut.channel_b.gain_error,
                  dut.channel_a.skew_ps, dut.channel_b.skew_ps);
        $display("model_bench: seed %0d calibrated at period %0d, trim codes %0d and %0d, midscale %.3f and %.3f LSB",
                 seed, period, trim_a, trim_b, after_a, after_b);
    endtask

    // Read a required number from the command line
    function automatic int required(input string name);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model_bench: +%s= is missing", name);
        return value;
    endfunction

    initial begin
        int first;

        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "model_bench: +params= is missing");
        seeds = required("seeds");
        if (!$value$plusargs("first_seed=%d", first_seed)) first_seed = 1;
        sine_cycles = required("sine_cycles");
        nyquist_cycles = required("nyquist_cycles");
        per_code = required("per_code");
        fixed_trim_a = required("trim_a");
        fixed_trim_b = required("trim_b");
        load(parameter_file);
        lsb_v = 1.0e-3 * lsb_mv;
        amplitude = 0.6 * 10.0 ** (-1.0 / 20.0);
        $display("model_bench: parameters from %s", parameter_file);

        calibration_file = $fopen("calibration.txt", "w");
        $fdisplay(calibration_file, {"seed trim_a trim_b before_a_lsb before_b_lsb residual_a_lsb residual_b_lsb ",
                                     "gain_error_a gain_error_b skew_a_ps skew_b_ps"});

        // Calibrate each seed, then record the long sine, the sine near fs/2 and the ramp
        for (int seed = first_seed; seed < first_seed + seeds; seed++) begin
            calibrate_seed(seed);
            record($sformatf("sine_seed%02d.txt", seed), SINE, next_even_start(), LONG_SAMPLES, sine_cycles);
            record($sformatf("nyquist_seed%02d.txt", seed), SINE, next_even_start(), LONG_SAMPLES, nyquist_cycles);
            record($sformatf("ramp_seed%02d.txt", seed), RAMP, next_even_start(), 258 * per_code, 0);
            $display("model_bench: seed %0d recorded at period %0d", seed, period);
        end
        $fclose(calibration_file);

        // Record without mismatch at fixed trim codes, releasing the reset 2.2 periods after the origin as the
        // converter bench does
        calibrate = 1'b0;
        rst_n = 1'b0;
        dut.draw_mismatch(0, 1'b0);
        @(posedge clk);
        #1;
        first = period + 1 + FIRST_PERIOD;
        #((period + 1 + 2.2) * PERIOD_NS - $realtime);
        rst_n = 1'b1;
        record("short_nominal.txt", SINE, first, SHORT_SAMPLES, SHORT_CYCLES);
        record("sine_nominal.txt", SINE, next_even_start(), LONG_SAMPLES, sine_cycles);
        $display("model_bench: done at %.3f ms", $realtime * 1.0e-6);
        $finish;
    end

endmodule
