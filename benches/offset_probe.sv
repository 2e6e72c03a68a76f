// Bench bisection of each fine channel's midscale transition
`timescale 1ns / 1ps

module offset_probe (
    input  logic       clk,
    input  logic       start,
    input  logic       fine_a16,
    input  logic       fine_b16,
    output logic [6:0] level_a,
    output logic [6:0] level_b,
    output logic       done
);

    // A level change reaches a conversion of each channel whose result can be read 3.5 periods later
    localparam int READ_STEP = 3;

    logic [2:0] bit_index;
    logic [2:0] step;
    logic seen_a, seen_b;
    logic running;

    always_ff @(negedge clk) begin
        seen_a <= fine_a16;
        seen_b <= fine_b16;
    end

    always_ff @(posedge clk or negedge start) begin
        if (!start) begin
            level_a <= 7'b1000000;
            level_b <= 7'b1000000;
            bit_index <= 3'd6;
            step <= '0;
            running <= 1'b1;
            done <= 1'b0;
        end else if (running) begin
            step <= step + 3'd1;
            if (step == 3'(READ_STEP)) begin
                // a channel that reads high at this level has its transition below it
                level_a[bit_index] <= ~seen_a;
                level_b[bit_index] <= ~seen_b;
                step <= '0;
                if (bit_index == 3'd0) begin
                    running <= 1'b0;
                    done <= 1'b1;
                end else begin
                    level_a[bit_index - 3'd1] <= 1'b1;
                    level_b[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
