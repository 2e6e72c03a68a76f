// Thermometer counting and overlap correction
`timescale 1ns / 1ps

module overlap_correction (
    input  logic [14:0] coarse,
    input  logic [32:0] fine,
    output int          code
);

    int segment, count;

    // Count the coarse ones and fine comparators 1 to 32; comparator 0 is the under-range flag
    always @* begin
        segment = $countones(coarse);
        count = $countones(fine) - fine[0];
        code = 16 * segment - 16 + count;
        if (code < 0) code = 0;
        if (code > 255) code = 255;
    end

endmodule
