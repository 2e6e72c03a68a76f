// Track and hold
`timescale 1ns / 1ps

module track_hold #(
    parameter int BLOCK = 0,
    parameter bit THERMAL_NOISE = 1
) (
    input  logic clk,
    input  logic enable,
    input  real  vin,
    output real  held
);

    import model_parameters::*;

    int noise_seed;

    // Restart the noise stream of a run
    task automatic reseed(input int seed);
        noise_seed = stream_seed(seed, BLOCK);
    endtask

    initial begin
        held = 0.0;
        reseed(0);
    end

    // Take the input at the sampling instant, with the kT/C noise of the capacitors
    always @(posedge clk) begin
        #(sample_delay_ns);
        if (enable) begin
            held = vin;
            if (THERMAL_NOISE) held += 1.0e-12 * sampling_noise_uv * $dist_normal(noise_seed, 0, 1000000);
        end
    end

endmodule
