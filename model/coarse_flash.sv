// Coarse flash
`timescale 1ns / 1ps

module coarse_flash #(
    parameter int BLOCK = 1
) (
    input  logic        clk,
    input  real         vin,
    output logic [14:0] coarse
);

    import model_parameters::*;

    real held;
    real offset_lsb[0:COARSE_COMPARATORS - 1];
    real noise_lsb, level, threshold, margin;
    int mismatch_seed, noise_seed, first, last;
    logic [14:0] decision;

    // The flash's own kT/C noise and sampling skew are left out, because the 8 LSB of overlap in the fine
    // window hides them.
    track_hold #(
        .BLOCK(BLOCK),
        .THERMAL_NOISE(0)
    ) sampling (
        .clk(clk),
        .enable(1'b1),
        .vin(vin),
        .vin_slope(0.0),
        .held(held)
    );

    // Draw each comparator's offset at its input pins, and restart the noise
    task automatic draw_mismatch(input int seed, input bit with_mismatch);
        real scale;
        scale = 1.0 / (coarse_gain * lsb_mv);
        mismatch_seed = stream_seed(seed, 100 + BLOCK);
        for (int k = 0; k < COARSE_COMPARATORS; k++) begin
            offset_lsb[k] = comparator_offset_mean_mv * scale;
            if (with_mismatch)
                offset_lsb[k] += comparator_offset_sigma_mv * scale * 1.0e-6 * $dist_normal(mismatch_seed, 0, 1000000);
        end
        noise_seed = stream_seed(seed, 200 + BLOCK);
        sampling.reseed(seed);

        // Find the farthest a transition can lie from its place, with ten sigma of noise
        noise_lsb = 1.0e-3 * comparator_noise_uv / (coarse_gain * lsb_mv);
        margin = 10 * noise_lsb;
        for (int k = 0; k < COARSE_COMPARATORS; k++)
            if ($abs(coarse_error[k] + offset_lsb[k]) + 10 * noise_lsb > margin)
                margin = $abs(coarse_error[k] + offset_lsb[k]) + 10 * noise_lsb;
    endtask

    initial begin
        coarse = '0;
        for (int k = 0; k < COARSE_COMPARATORS; k++) offset_lsb[k] = 0.0;
        noise_seed = stream_seed(0, 200 + BLOCK);
        margin = 16 * COARSE_COMPARATORS;
    end

    // Strobe at the rise after the sample, comparator k turning over at 16 k + 8
    always @(posedge clk) begin
        level = held / (1.0e-3 * lsb_mv) + 128.0;

        // Decide the comparators that lie more than the margin from the level by their place alone
        first = $ceil((level - margin - 8) / 16);
        last = $floor((level + margin - 8) / 16);
        if (first < 0) first = 0;
        if (first > COARSE_COMPARATORS) first = COARSE_COMPARATORS;
        if (last > COARSE_COMPARATORS - 1) last = COARSE_COMPARATORS - 1;
        decision = (15'd1 << first) - 15'd1;
        for (int k = first; k <= last; k++) begin
            threshold = 16 * k + 8 + coarse_error[k] + offset_lsb[k]
                        + noise_lsb * 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
            decision[k] = level > threshold;
        end

        // Latch after the comparator's decision time
        #(DECISION_NS);
        coarse = decision;
    end

endmodule
