// vco_band_search with one input and one output vector for ngspice d_cosim (ivlng)

`timescale 1ns / 1ps

// d_cosim hands the first node of a bracket list to the leftmost bit of a vector. The vectors are
// declared ascending so that a deck lists din0 (clk_vco) first and dout0 (band[0]) first.
module vco_band_search_cosim (
    input  wire [0:7] din,
    output wire [0:4] dout
);

    vco_band_search search (
        .clk_vco (din[0]),
        .ref_clk (din[1]),
        .rst_n   (din[2]),
        .pd      (din[3]),
        .band_ovr(din[4]),
        .band_in ({din[7], din[6], din[5]}),
        .band    ({dout[2], dout[1], dout[0]}),
        .done    (dout[3]),
        .band_err(dout[4])
    );

endmodule
