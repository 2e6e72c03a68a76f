// needle-interp real-number model
`timescale 1ns / 1ps

module needle_interp_model (
    input  real         vin,
    input  real         vin_slope,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_short,
    input  logic [4:0]  trim_a,
    input  logic [4:0]  trim_b,
    output logic [14:0] coarse,
    output logic [32:0] fine_a,
    output logic [32:0] fine_b,
    output logic        chan
);

    real vin_inner, slope_inner;
    int segment_a, segment_b;

    // Hold the inner input lines at common mode while calibrating
    assign vin_inner = cal_short ? 0.0 : vin;
    assign slope_inner = cal_short ? 0.0 : vin_slope;

    channel_toggle toggle (
        .clk(clk),
        .rst_n(rst_n),
        .chan(chan)
    );

    coarse_flash #(
        .BLOCK(1)
    ) flash (
        .clk(clk),
        .vin(vin_inner),
        .coarse(coarse)
    );

    // Bank of a channel on while the other channel samples
    reference_bank bank_a (
        .coarse(coarse),
        .bank_on(chan),
        .segment(segment_a)
    );

    reference_bank bank_b (
        .coarse(coarse),
        .bank_on(~chan),
        .segment(segment_b)
    );

    fine_channel #(
        .BLOCK(2)
    ) channel_a (
        .clk(clk),
        .sampling(~chan),
        .bank_on(chan),
        .vin(vin_inner),
        .vin_slope(slope_inner),
        .segment(segment_a),
        .trim_code(trim_a),
        .fine(fine_a)
    );

    fine_channel #(
        .BLOCK(3)
    ) channel_b (
        .clk(clk),
        .sampling(chan),
        .bank_on(~chan),
        .vin(vin_inner),
        .vin_slope(slope_inner),
        .segment(segment_b),
        .trim_code(trim_b),
        .fine(fine_b)
    );

    // Draw the comparator offsets of a run (none but their mean without mismatch), and restart the noise
    task automatic draw_mismatch(input int seed, input bit with_mismatch);
        flash.draw_mismatch(seed, with_mismatch);
        channel_a.draw_mismatch(seed, with_mismatch);
        channel_b.draw_mismatch(seed, with_mismatch);
    endtask

endmodule
