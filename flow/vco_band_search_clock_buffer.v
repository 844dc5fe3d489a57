// Divided-clock buffer as one kit cell, read by the flow in place of the behavioural module
module vco_band_search_clock_buffer (
    input  clk,
    output buffered
);

    sky130_fd_sc_hd__clkbuf_2 buffer (.A(clk), .X(buffered));

endmodule
