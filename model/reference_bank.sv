// Reference bank of a fine channel
`timescale 1ns / 1ps

module reference_bank (
    input  logic [14:0] coarse,
    input  logic        bank_on,
    output int          segment
);

    initial segment = 8;

    // Select the window of segment s, the count of coarse comparators that read high
    always @(coarse or bank_on) begin
        if (bank_on) segment = $countones(coarse);
    end

endmodule
