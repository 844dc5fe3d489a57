// Band search around the real-number VCO model, one parameter set a run (+vco_model_params, +set_kind)

`timescale 1ns / 1ps

module tb_logic_model;

    localparam real REF_PERIOD_NS = 20.0;
    localparam real COUNT_NS      = 16 * REF_PERIOD_NS;
    localparam real SEARCH_V      = 1.0;
    localparam int  THRESHOLD     = 33;
    localparam int  ERR_LOW       = 30;
    localparam int  ERR_HIGH      = 38;
    localparam int  DONE_LIMIT    = 64;
    localparam int  WAIT_LIMIT    = 80;
    localparam int  HOLD_CYCLES   = 16;
    localparam real NO_REF_NS     = 10000.0;

    real        vctrl       = SEARCH_V;
    logic       ref_source  = 1'b0;
    logic       ref_running = 1'b1;
    logic       ref_clk;
    logic       rst_n;
    logic       pd;
    logic       band_ovr    = 1'b0;
    logic [2:0] band_in     = 3'd0;
    logic [2:0] band;
    logic       done;
    logic       band_err;
    logic       clk_out;

    // A 10 ps step halves the run time against the model's default. The fastest clock here, code 7
    // of the too-fast set, stays well under 1 GHz, so a half period still spans 50 steps or more.
    vco_model #(.STEP_NS(0.01), .NOISE(1'b1), .SEED(7)) vco (
        .vctrl  (vctrl),
        .band   (band),
        .pd     (pd),
        .clk_out(clk_out)
    );

    vco_band_search band_search (
        .clk_vco (clk_out),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .band_ovr(band_ovr),
        .band_in (band_in),
        .band    (band),
        .done    (done),
        .band_err(band_err)
    );

    // Reference clock
    // ref_running changes only while ref_source is low, so stopping the reference leaves no runt.
    always #(REF_PERIOD_NS / 2) ref_source = ~ref_source;

    assign ref_clk = ref_source & ref_running;

    int ref_cycles = 0;

    always @(posedge ref_clk) ref_cycles++;

    // Bookkeeping
    int    checks = 0;
    int    failed = 0;
    string set_kind;

    task automatic check(input bit condition, input string name);
        checks++;
        if (!condition) begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    // Expected code from the model's own frequencies
    // A trial is kept when its count f x 320 ns / 4 is at most THRESHOLD. The count of a real
    // window can land one count either side of that figure, so a trial within one count of the
    // threshold may go either way, and every code it can lead to is accepted.
    function automatic real ideal_count(input logic [2:0] code);
        return vco.target_freq(SEARCH_V, code) * COUNT_NS * 1.0e-9 / 4.0;
    endfunction

    function automatic logic [7:0] allowed_codes();
        logic [7:0] current;
        logic [7:0] next;
        logic [2:0] code;
        real        count;

        current = 8'b0000_0001;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            next = '0;
            for (int base = 0; base < 8; base++) begin
                if (!current[base]) continue;
                code  = 3'(base) | (3'b001 << bit_index);
                count = ideal_count(code);
                if (count <= THRESHOLD + 1.0) next[code] = 1'b1;
                if (count >= THRESHOLD - 1.0) next[base] = 1'b1;
            end
            current = next;
        end
        return current;
    endfunction

    // band_err values that a search ending on this code can give, bit 0 for low and bit 1 for high
    function automatic logic [1:0] allowed_err(input logic [2:0] code);
        real count;

        if (code == 3'd7) begin
            count = ideal_count(3'd7);
            return {count <= ERR_LOW + 1.0, count >= ERR_LOW - 1.0};
        end
        if (code == 3'd0) begin
            count = ideal_count(3'd1);
            return {count >= ERR_HIGH - 1.0, count <= ERR_HIGH + 1.0};
        end
        return 2'b01;
    endfunction

    function automatic string code_list(input logic [7:0] codes);
        string text;
        text = "";
        for (int code = 0; code < 8; code++)
            if (codes[code]) text = {text, (text == "") ? "" : " or ", $sformatf("%0d", code)};
        return text;
    endfunction

    // Unknown outputs after the first reset
    // Icarus 13 returns 1 from $isunknown on a concatenation, so the reduction XOR is used instead.
    bit reset_seen     = 1'b0;
    int unknown_hits   = 0;
    int unknown_before = 0;

    function automatic bit outputs_unknown();
        return (^{band, done, band_err}) === 1'bx;
    endfunction

    always @(band or done or band_err or posedge ref_source) begin
        if (reset_seen && outputs_unknown()) unknown_hits++;
    end

    // Output changes while a result should hold
    bit hold_watch   = 1'b0;
    int hold_changes = 0;

    always @(band or done or band_err) if (hold_watch) hold_changes++;

    // Override watch
    // Sampled in the middle of each reference half cycle, so band_in and the outputs have settled.
    bit ovr_watch  = 1'b0;
    int ovr_misses = 0;

    always @(ref_source) begin
        #(REF_PERIOD_NS / 4);
        if (ovr_watch && !(band === band_in && done === 1'b1 && band_err === 1'b0)) ovr_misses++;
    end

    // done edges, counted while the reference is stopped
    int done_rises = 0;

    always @(posedge done) done_rises++;

    // Search steps
    task automatic power_down(input real hold_ns);
        pd = 1'b1;
        #(hold_ns);
    endtask

    task automatic release_pd(input real phase_ns);
        @(posedge ref_source);
        #(phase_ns);
        pd = 1'b0;
        ref_cycles = 0;
    endtask

    task automatic wait_cycles(input int cycles);
        wait (ref_cycles >= cycles);
    endtask

    // Follow a search to done and check its result and that it holds
    task automatic finish_search(input string name);
        logic [7:0] codes;
        logic [1:0] errors;
        logic [2:0] code;
        bit         err;
        int         cycles;
        bit         finished;

        finished = 1'b0;
        fork
            begin
                wait (done === 1'b1);
                finished = 1'b1;
            end
            #(WAIT_LIMIT * REF_PERIOD_NS);
        join_any
        disable fork;
        cycles = ref_cycles;
        #0.1;

        code   = band;
        err    = band_err;
        codes  = allowed_codes();
        errors = allowed_err(code);

        check(finished, {name, ": done rises"});
        check(finished && cycles <= DONE_LIMIT,
              $sformatf("%s: done after %0d reference cycles, limit %0d", name, cycles, DONE_LIMIT));
        check(codes[code], $sformatf("%s: code %0d, the model's frequencies give %s", name, code, code_list(codes)));
        if (set_kind == "corner")
            check(codes[vco.search_code],
                  $sformatf("%s: the transistors selected %0d, the model's frequencies give %s", name,
                            vco.search_code, code_list(codes)));
        check(errors[err],
              $sformatf("%s: band_err %0b with code %0d, against the model's frequencies", name, err, code));
        check(err == (set_kind != "corner"),
              $sformatf("%s: band_err %0b, expected %0b for a %s set", name, err, set_kind != "corner", set_kind));
        if ($countones(codes) > 1)
            $display("* %s: code %0d accepted, the model's frequencies allow %s", name, code, code_list(codes));

        hold_changes = 0;
        hold_watch   = 1'b1;
        #(HOLD_CYCLES * REF_PERIOD_NS);
        hold_watch   = 1'b0;
        check(hold_changes == 0 && band == code && done === 1'b1,
              $sformatf("%s: band and done hold for %0d reference cycles", name, HOLD_CYCLES));

        $display("* %s: code %0d, band_err %0b, done after %0d reference cycles", name, code, err, cycles);
    endtask

    // The set and the model's frequencies at 1.0 V
    task automatic describe_set();
        logic [7:0] codes;
        string      line;

        for (int code = 0; code < 8; code++) begin
            line = $sformatf("* code %0d at %.2f V: %.2f MHz, %.2f counts", code, SEARCH_V,
                             vco.target_freq(SEARCH_V, 3'(code)) * 1.0e-6, ideal_count(3'(code)));
            if ($abs(ideal_count(3'(code)) - THRESHOLD) <= 1.0) line = {line, ", within one count of the threshold"};
            $display("%s", line);
        end
        codes = allowed_codes();
        line  = $sformatf("* %s set: the model's frequencies give code %s", set_kind, code_list(codes));
        if ($countones(codes) > 1) line = {line, ", so either outcome is accepted"};
        $display("%s", line);

        // A derived set must lie clear of the band_err limits, or it tests nothing
        if (set_kind == "too_slow")
            check(codes == 8'b1000_0000 && ideal_count(3'd7) < ERR_LOW - 1.0,
                  $sformatf("set: code 7 counts %.2f, below %0d by more than one count", ideal_count(3'd7), ERR_LOW));
        if (set_kind == "too_fast")
            check(codes == 8'b0000_0001 && ideal_count(3'd1) > ERR_HIGH + 1.0,
                  $sformatf("set: code 1 counts %.2f, above %0d by more than one count", ideal_count(3'd1), ERR_HIGH));
    endtask

    initial begin
        if (!$value$plusargs("set_kind=%s", set_kind)) $fatal(1, "no +set_kind given");
        if (set_kind != "corner" && set_kind != "too_slow" && set_kind != "too_fast")
            $fatal(1, "unknown set kind %s", set_kind);

        // Reset without the clocks running
        // rst_n and pd start unknown so that asserting them is an edge for every async reset.
        #1;
        rst_n = 1'b0;
        pd    = 1'b1;
        #1;
        reset_seen = 1'b1;
        check(!outputs_unknown() && band == 3'd4 && !done && !band_err, "reset: code 4, done and band_err low");
        describe_set();
        #50;
        rst_n = 1'b1;

        // First search after reset
        power_down(150);
        release_pd(3.0);
        finish_search("first search");

        // Override after a search, in power-down and running
        band_ovr = 1'b1;
        band_in  = 3'd6;
        #0.1;
        check(band == 3'd6 && done && !band_err, "override after a search: band_in applied at once");
        #100;
        band_ovr = 1'b0;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "override lowered after a search: a new search starts");

        pd       = 1'b1;
        band_ovr = 1'b1;
        #0.1;
        check(band == 3'd6 && done && !band_err, "override in power-down: band_in applied at once");
        #100;
        band_in = 3'd1;
        #0.1;
        check(band == 3'd1 && done && !band_err, "override in power-down: band follows band_in");
        ovr_misses = 0;
        ovr_watch  = 1'b1;
        release_pd(7.0);
        #0.1;
        check(band == 3'd1 && done && !band_err, "override running: outputs unchanged as pd falls");
        wait_cycles(20);
        band_in = 3'd5;
        #0.1;
        check(band == 3'd5 && done && !band_err, "override running: band_in applied at once");
        wait_cycles(70);
        band_in = 3'd2;
        #0.1;
        check(band == 3'd2 && done && !band_err, "override running: band_in applied after the schedule ends");
        wait_cycles(75);
        ovr_watch = 1'b0;
        check(ovr_misses == 0, $sformatf("override: band follows band_in with done high (%0d misses)", ovr_misses));
        band_ovr = 1'b0;
        ref_cycles = 0;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "override released with pd low: a new search starts");
        finish_search("search after the override is released");

        // pd asserted in the second window, and again just before done
        power_down(100);
        release_pd(11.0);
        wait_cycles(30);
        #3;
        pd = 1'b1;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "pd in the second window: search stops at once");
        #100;
        check(band == 3'd4 && !done && !band_err && clk_out === 1'b1, "pd in the second window: held in power-down");
        release_pd(13.0);
        finish_search("search after pd in the second window");

        power_down(100);
        release_pd(17.0);
        wait_cycles(58);
        #5;
        pd = 1'b1;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "pd before done: search stops at once");
        #40;
        release_pd(5.0);
        finish_search("search after pd before done");

        // band_ovr raised in the second window and lowered after the schedule ends
        power_down(100);
        release_pd(9.0);
        wait_cycles(28);
        #4;
        band_ovr = 1'b1;
        band_in  = 3'd7;
        #0.1;
        check(band == 3'd7 && done && !band_err, "band_ovr during a search: band_in applied at once");
        ovr_misses = 0;
        ovr_watch  = 1'b1;
        wait_cycles(45);
        band_in = 3'd0;
        wait_cycles(72);
        ovr_watch = 1'b0;
        check(ovr_misses == 0,
              $sformatf("band_ovr during a search: band follows band_in with done high (%0d misses)", ovr_misses));
        band_ovr = 1'b0;
        ref_cycles = 0;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "band_ovr lowered after the schedule: a new search starts");
        finish_search("search after band_ovr lowered after the schedule");

        // band_ovr pulse inside the schedule
        power_down(100);
        release_pd(1.0);
        wait_cycles(26);
        #2;
        band_ovr = 1'b1;
        band_in  = 3'd1;
        #0.1;
        check(band == 3'd1 && done && !band_err, "band_ovr pulse: band_in applied at once");
        wait_cycles(40);
        band_ovr = 1'b0;
        ref_cycles = 0;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "band_ovr lowered inside the schedule: the search restarts");
        finish_search("search restarted by band_ovr");

        // Reference held low
        // done must not rise without ref_clk, and the search then runs once the reference returns.
        power_down(100);
        @(negedge ref_source);
        ref_running = 1'b0;
        #30;
        pd             = 1'b0;
        done_rises     = 0;
        unknown_before = unknown_hits;
        #(NO_REF_NS);
        check(done_rises == 0 && done === 1'b0,
              $sformatf("ref_clk absent: done stays low for %.0f ns after pd falls", NO_REF_NS));
        check(unknown_hits == unknown_before,
              $sformatf("ref_clk absent: outputs stay known (%0d unknown samples)", unknown_hits - unknown_before));
        $display("* ref_clk absent for %.0f ns: band %0d, done %0b, band_err %0b", NO_REF_NS, band, done, band_err);
        @(negedge ref_source);
        ref_running = 1'b1;
        ref_cycles  = 0;
        finish_search("search once ref_clk returns");

        check(unknown_hits == 0, $sformatf("outputs known after reset (%0d unknown samples)", unknown_hits));
        $display("%0d checks, %0d failed", checks, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
