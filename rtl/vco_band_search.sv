// Picks the VCO band code after power-up by successive approximation, with the control held at 1.0 V.
// The reference domain runs a fixed schedule and sends only a 16-cycle counting window to the VCO/4
// domain, which counts, compares with THRESHOLD and keeps or clears each trial bit from b2 down to b0.
// Nothing returns from the divided domain, so done rises on the reference schedule at most 61
// cycles after pd falls, and the divider and the reference clock then stop with the band code held.
// band_ovr applies band_in without a search and holds the search in reset like pd, so its fall
// starts a fresh search.

`timescale 1ns / 1ps

// THRESHOLD and the band_err limits follow from the extracted sweep's half-spans at the crossings
// (doc/design_notes.rst, Landing window and band_err limits).
module vco_band_search #(
    parameter int unsigned THRESHOLD  = 33,
    parameter int unsigned ERR_LOW    = 30,
    parameter int unsigned ERR_HIGH   = 38,
    parameter int unsigned COUNT_BITS = 7
) (
    input  logic       clk_vco,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       band_ovr,
    input  logic [2:0] band_in,
    output logic [2:0] band,
    output logic       done,
    output logic       band_err
);

    // Reference schedule in cycles after the pd synchroniser releases
    localparam int unsigned WAKE_CYCLES   = 3;
    localparam int unsigned SETTLE_CYCLES = 1;
    localparam int unsigned WINDOW_CYCLES = 16;
    localparam int unsigned GAP_CYCLES    = 1;
    localparam int unsigned TRIALS        = 3;
    localparam int unsigned LAST_COMPARE  = 2;
    localparam int unsigned TRIAL_CYCLES  = SETTLE_CYCLES + WINDOW_CYCLES + GAP_CYCLES;
    localparam int unsigned DONE_STEP     = WAKE_CYCLES + TRIALS * TRIAL_CYCLES + LAST_COMPARE;
    localparam int unsigned STEP_BITS     = $clog2(DONE_STEP + 1);

    // Reference clock gate
    // ref_clk is stopped here while pd = 1 so that a running reference draws no current in power-down,
    // and while band_ovr = 1, which needs no search. The gate is its own module so that synthesis
    // cannot put an inverter straight on ref_clk, which would toggle at 50 MHz in power-down. A runt
    // at either edge of the hold is harmless because the reference domain is then held in reset.
    logic ref_hold;
    logic ref_blocked_n;
    logic ref_gated;

    assign ref_hold = pd | band_ovr;

    vco_band_search_ref_gate ref_gate (
        .ref_clk   (ref_clk),
        .hold      (ref_hold),
        .ref_gate_n(ref_blocked_n)
    );

    assign ref_gated = ~ref_blocked_n;

    // pd and reset synchroniser
    logic ref_arst_n;
    logic ref_rst_n;
    logic ref_domain_clk;

    assign ref_arst_n = rst_n & ~ref_hold;

    vco_band_search_sync ref_sync (.clk(ref_domain_clk), .arst_n(ref_arst_n), .q(ref_rst_n));

    // Reference domain clock stop
    // After done the schedule has nothing left to do, so its clock is stopped to save the 50 MHz
    // clock power. The enable changes only on the falling edge, while the clock is low, so the gate
    // makes no runt pulse. pd, band_ovr or rst_n sets it again, and the next search starts with the
    // clock on.
    logic ref_enable;
    logic done_ref;

    always_ff @(negedge ref_gated or negedge ref_arst_n) begin
        if (!ref_arst_n) ref_enable <= 1'b1;
        else             ref_enable <= ~done_ref;
    end

    vco_band_search_clock_gate ref_clock_gate (
        .clk   (ref_gated),
        .enable(ref_enable),
        .gated (ref_domain_clk)
    );

    // Reference schedule
    // done rises three reference cycles after the last window closes. The last compare needs up to
    // three divided-clock periods, so the last trial must run the VCO above 200 MHz.
    logic [STEP_BITS-1:0] step;
    logic [STEP_BITS-1:0] step_next;
    logic                 window;
    logic                 window_next;
    logic                 search_open;
    logic                 search_run;

    assign step_next = (step == STEP_BITS'(DONE_STEP)) ? step : step + 1'b1;

    always_comb begin
        window_next = 1'b0;
        for (int trial_index = 0; trial_index < TRIALS; trial_index++) begin
            if (step_next >= STEP_BITS'(WAKE_CYCLES + SETTLE_CYCLES + trial_index * TRIAL_CYCLES) &&
                step_next <  STEP_BITS'(WAKE_CYCLES + SETTLE_CYCLES + WINDOW_CYCLES + trial_index * TRIAL_CYCLES))
                window_next = 1'b1;
        end
    end

    always_ff @(posedge ref_domain_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            step        <= '0;
            window      <= 1'b0;
            search_open <= 1'b0;
            search_run  <= 1'b0;
            done_ref    <= 1'b0;
        end else begin
            step        <= step_next;
            window      <= window_next;
            search_open <= 1'b1;
            search_run  <= (step_next != STEP_BITS'(DONE_STEP));
            done_ref    <= (step_next == STEP_BITS'(DONE_STEP));
        end
    end

    // VCO-side reset synchronisers
    // search_open clears the count, trial and band registers at the start of every search.
    // divider_enable stops the divider once done rises, while the band register keeps its code.
    logic divider_enable;
    logic divided_rst_n;
    logic divider_run;

    assign divider_enable = search_run & ~band_ovr;

    vco_band_search_sync clear_sync (.clk(clk_vco), .arst_n(search_open), .q(divided_rst_n));
    vco_band_search_sync run_sync (.clk(clk_vco), .arst_n(divider_enable), .q(divider_run));

    // Divide by four
    logic [1:0] phase;
    logic       clk_div;

    always_ff @(posedge clk_vco or negedge divider_run) begin
        if (!divider_run) phase <= 2'b00;
        else              phase <= {phase[0], ~phase[1]};
    end

    vco_band_search_clock_buffer divided_clock_buffer (.clk(phase[1]), .buffered(clk_div));

    // Window synchroniser and edge
    // Opening and closing pass the same two flops, so the count spans exactly 16 reference cycles
    // to within one count.
    logic [2:0] window_sync;
    logic       counting;
    logic       closing;

    assign counting = window_sync[1];
    assign closing  = window_sync[2] & ~window_sync[1];

    // Count, compare and band register
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            trial;
    logic [2:0]            band_code;
    logic                  search_err;
    logic                  keep;

    assign keep = (count <= COUNT_BITS'(THRESHOLD));

    always_ff @(posedge clk_div or negedge divided_rst_n) begin
        if (!divided_rst_n) begin
            window_sync <= 3'b000;
            count       <= '0;
            trial       <= 3'b100;
            band_code   <= 3'b100;
            search_err  <= 1'b0;
        end else begin
            window_sync <= {window_sync[1:0], window};

            if (closing) begin
                count     <= '0;
                band_code <= (keep ? band_code : band_code & ~trial) | (trial >> 1);
                trial     <= trial >> 1;
                if (trial == 3'b001)
                    search_err <= (keep && band_code == 3'b111 && count < COUNT_BITS'(ERR_LOW)) ||
                                  (!keep && band_code == 3'b001 && count > COUNT_BITS'(ERR_HIGH));
            end else if (counting && count != '1) begin
                count <= count + 1'b1;
            end
        end
    end

    // Outputs
    assign band     = band_ovr ? band_in : band_code;
    assign done     = band_ovr | done_ref;
    assign band_err = ~band_ovr & done_ref & search_err;

endmodule


// NAND with the hold, so that ref_clk sees one gate whose output the hold keeps high
module vco_band_search_ref_gate (
    input  logic ref_clk,
    input  logic hold,
    output logic ref_gate_n
);

    assign ref_gate_n = ~(ref_clk & ~hold);

endmodule


// AND of a clock with an enable that changes only while the clock is low. A module of its own, so
// that synthesis keeps it a plain gate in the clock path.
module vco_band_search_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

    assign gated = clk & enable;

endmodule


// Buffer after the divider register. The flow maps it onto one kit clock buffer and defines the
// divided clock on its output, because a generated clock on the register's own output stops the
// clock-tree builder.
module vco_band_search_clock_buffer (
    input  logic clk,
    output logic buffered
);

    assign buffered = clk;

endmodule


// Two-flop synchroniser, asserted asynchronously and released on the clock
module vco_band_search_sync (
    input  logic clk,
    input  logic arst_n,
    output logic q
);

    logic [1:0] stages;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) stages <= 2'b00;
        else         stages <= {stages[0], 1'b1};
    end

    assign q = stages[1];

endmodule
