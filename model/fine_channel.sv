// Fine channel
`timescale 1ns / 1ps

module fine_channel #(
    parameter int BLOCK = 2
) (
    input  logic        clk,
    input  logic        sampling,
    input  logic        bank_on,
    input  real         vin,
    input  real         vin_slope,
    input  int          segment,
    input  logic [4:0]  trim_code,
    output logic [32:0] fine
);

    import model_parameters::*;

    real held, shift;
    real offset_lsb[0:FINE_COMPARATORS - 1];
    real noise_lsb, level, transition, margin;
    int mismatch_seed, noise_seed, first, last;
    logic [32:0] decision;

    track_hold #(
        .BLOCK(BLOCK)
    ) sampling_units (
        .clk(clk),
        .enable(sampling),
        .vin(vin),
        .vin_slope(vin_slope),
        .held(held)
    );

    trim_array trim (
        .code(trim_code),
        .shift(shift)
    );

    real gain_error, skew_ps;

    // Draw the channel's gain and sampling instant and each comparator's offset at its input pins, and
    // restart the noise
    task automatic draw_mismatch(input int seed, input bit with_mismatch);
        real scale;
        int front_seed;
        front_seed = stream_seed(seed, 300 + BLOCK);
        gain_error = 0.0;
        skew_ps = 0.0;
        if (with_mismatch) begin
            gain_error = channel_gain_sigma * 1.0e-6 * $dist_normal(front_seed, 0, 1000000);
            skew_ps = channel_skew_sigma_ps * 1.0e-6 * $dist_normal(front_seed, 0, 1000000);
        end
        sampling_units.set_mismatch(gain_error, skew_ps);
        scale = 1.0 / (core_gain * lsb_mv);
        mismatch_seed = stream_seed(seed, 100 + BLOCK);
        for (int j = 0; j < FINE_COMPARATORS; j++) begin
            offset_lsb[j] = comparator_offset_mean_mv * scale;
            if (with_mismatch)
                offset_lsb[j] += comparator_offset_sigma_mv * scale * 1.0e-6 * $dist_normal(mismatch_seed, 0, 1000000);
        end
        noise_seed = stream_seed(seed, 200 + BLOCK);
        sampling_units.reseed(seed);

        // Find the farthest a transition can lie from its place, with ten sigma of noise
        noise_lsb = 1.0e-3 * comparator_noise_uv / (core_gain * lsb_mv);
        margin = 10 * noise_lsb;
        for (int j = 0; j < FINE_COMPARATORS; j++)
            if ($abs(zc_error[j] + offset_lsb[j]) + 10 * noise_lsb > margin)
                margin = $abs(zc_error[j] + offset_lsb[j]) + 10 * noise_lsb;
    endtask

    // Midscale transition (comparator 16 of segment 8) minus 128 at a trim code, without noise
    function automatic real midscale_offset(input logic [4:0] code);
        return zc_error[16] + trim_shift[code] + offset_lsb[16];
    endfunction

    initial begin
        fine = '0;
        for (int j = 0; j < FINE_COMPARATORS; j++) offset_lsb[j] = 0.0;
        noise_seed = stream_seed(0, 200 + BLOCK);
        margin = FINE_COMPARATORS;
    end

    // Strobe at the rise that ends the bank's period, comparator j turning over at 16 s - 16 + j through
    // the interpolation, the trim and its own offset
    always @(posedge clk) begin
        if (bank_on) begin
            level = held / (1.0e-3 * lsb_mv) + 128.0;

            // Decide the comparators that lie more than the margin from the level by their place alone,
            // which gives the same thermometer at a fraction of the cost
            first = $floor(level - (16 * segment - 16 + shift) - margin);
            last = $ceil(level - (16 * segment - 16 + shift) + margin);
            if (first < 0) first = 0;
            if (first > FINE_COMPARATORS) first = FINE_COMPARATORS;
            if (last > FINE_COMPARATORS - 1) last = FINE_COMPARATORS - 1;
            decision = (33'd1 << first) - 33'd1;
            for (int j = first; j <= last; j++) begin
                transition = 16 * segment - 16 + j + zc_error[j] + shift + offset_lsb[j]
                             + noise_lsb * 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
                decision[j] = level > transition;
            end

            // Latch after the comparator's decision time, and hold until the next strobe
            #(DECISION_NS);
            fine = decision;
        end
    end

endmodule
