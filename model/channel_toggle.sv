// Channel toggle
`timescale 1ns / 1ps

module channel_toggle (
    input  logic clk,
    input  logic rst_n,
    output logic chan
);

    // Toggle every period, low while channel A samples
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) chan <= 1'b0;
        else chan <= ~chan;
    end

endmodule
