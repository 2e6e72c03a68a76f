// Bench bisection of each fine channel's midscale transition
`timescale 1ns / 1ps

module offset_probe (
    input  logic       read,
    input  logic       chan,
    input  logic       start,
    input  logic       fine_a16,
    input  logic       fine_b16,
    output logic [6:0] level_a,
    output logic [6:0] level_b,
    output logic       done
);

    // The bench raises read a few ns after each clk rise. A channel is strobed at the rise of the period
    // in which it samples again, so the decision read then comes from its previous sample, and a level
    // set then reaches its next one: one bit of a channel every two periods.
    logic [2:0] bit_a, bit_b;
    logic primed_a, primed_b;
    logic done_a, done_b;

    assign done = done_a & done_b;

    always_ff @(posedge read or negedge start) begin
        if (!start) begin
            level_a <= 7'b1000000;
            level_b <= 7'b1000000;
            bit_a <= 3'd6;
            bit_b <= 3'd6;
            primed_a <= 1'b0;
            primed_b <= 1'b0;
            done_a <= 1'b0;
            done_b <= 1'b0;
        end else if (!chan) begin
            // skip the first decision, whose sample was taken before start
            if (!primed_a) begin
                primed_a <= 1'b1;
            end else if (!done_a) begin
                // a channel that reads high at this level has its transition below it
                level_a[bit_a] <= ~fine_a16;
                if (bit_a == 3'd0) begin
                    done_a <= 1'b1;
                end else begin
                    level_a[bit_a - 3'd1] <= 1'b1;
                    bit_a <= bit_a - 3'd1;
                end
            end
        end else begin
            if (!primed_b) begin
                primed_b <= 1'b1;
            end else if (!done_b) begin
                level_b[bit_b] <= ~fine_b16;
                if (bit_b == 3'd0) begin
                    done_b <= 1'b1;
                end else begin
                    level_b[bit_b - 3'd1] <= 1'b1;
                    bit_b <= bit_b - 3'd1;
                end
            end
        end
    end

endmodule
