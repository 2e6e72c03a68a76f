// Trim array of a fine channel
`timescale 1ns / 1ps

module trim_array (
    input  logic [4:0] code,
    output real        shift
);

    // Shift every transition of the channel, in LSB; a higher code moves them up
    assign shift = model_parameters::trim_shift[code];

endmodule
