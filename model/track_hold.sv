// Track and hold
`timescale 1ns / 1ps

module track_hold #(
    parameter int BLOCK = 0,
    parameter bit THERMAL_NOISE = 1
) (
    input  logic clk,
    input  logic enable,
    input  real  vin,
    input  real  vin_slope,
    output real  held
);

    import model_parameters::*;

    int noise_seed;
    real skew_ns = 0.0;
    real gain = 1.0;

    // Restart the noise stream of a run
    task automatic reseed(input int seed);
        noise_seed = stream_seed(seed, BLOCK);
    endtask

    // Set this block's own gain and sampling instant against the nominal ones
    task automatic set_mismatch(input real gain_error, input real skew_ps);
        gain = 1.0 + gain_error;
        skew_ns = 1.0e-3 * skew_ps;
    endtask

    initial begin
        held = 0.0;
        reseed(0);
    end

    // Take the input at the sampling instant, moved to first order by the block's own skew, with its own gain
    // and the kT/C noise of the capacitors
    always @(posedge clk) begin
        #(sample_delay_ns);
        if (enable) begin
            held = gain * (vin + skew_ns * vin_slope);
            if (THERMAL_NOISE) held += 1.0e-12 * sampling_noise_uv * $dist_normal(noise_seed, 0, 1000000);
        end
    end

endmodule
