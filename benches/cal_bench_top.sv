// Calibration logic and bench probe in one co-simulation
`timescale 1ns / 1ps

module cal_bench_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read,
    input  logic       chan,
    input  logic       start,
    input  logic       fine_a16,
    input  logic       fine_b16,
    output logic       cal_short,
    output logic [4:0] trim_a,
    output logic [4:0] trim_b,
    output logic       cal_done,
    output logic [6:0] level_a,
    output logic [6:0] level_b,
    output logic       probe_done
);

    // The probe has run the macro for 20 periods before this copy leaves reset, so its start-up wait
    // is cut from 16 to 2 periods, which saves 14 periods of transistor simulation.
    cal_ctrl #(
        .WAIT_PERIODS(2)
    ) logic_under_test (
        .clk(clk),
        .rst_n(rst_n),
        .fine_a16(fine_a16),
        .fine_b16(fine_b16),
        .cal_short(cal_short),
        .trim_a(trim_a),
        .trim_b(trim_b),
        .cal_done(cal_done)
    );

    offset_probe probe (
        .read(read),
        .chan(chan),
        .start(start),
        .fine_a16(fine_a16),
        .fine_b16(fine_b16),
        .level_a(level_a),
        .level_b(level_b),
        .done(probe_done)
    );

endmodule
