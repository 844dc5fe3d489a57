// Self-checking testbench for vco_band_search with a behavioural stand-in VCO

`timescale 1ns / 1ps

module tb_vco_band_search;

    localparam real REF_PERIOD_NS = 20.0;
    localparam real COUNT_NS      = 16 * REF_PERIOD_NS;
    localparam int  THRESHOLD     = 33;
    localparam int  ERR_LOW       = 30;
    localparam int  ERR_HIGH      = 38;

    logic       clk_vco  = 1'b0;
    logic       ref_clk  = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       band_ovr = 1'b0;
    logic [2:0] band_in  = 3'd0;
    logic [2:0] band;
    logic       done;
    logic       band_err;

    vco_band_search dut (
        .clk_vco (clk_vco),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .band_ovr(band_ovr),
        .band_in (band_in),
        .band    (band),
        .done    (done),
        .band_err(band_err)
    );

    // Bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    // Reference clock
    always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

    // Stand-in VCO
    // f = f0 + code x step at 1.0 V control, stopped while pd = 1 like the real ring.
    real plan_f0_mhz   = 285.0;
    real plan_step_mhz = 285.0 / 7;

    function automatic real vco_mhz(input logic [2:0] code);
        return plan_f0_mhz + code * plan_step_mhz;
    endfunction

    always begin
        if (pd) begin
            clk_vco = 1'b0;
            wait (!pd);
        end
        #(500.0 / vco_mhz(band)) clk_vco = ~clk_vco;
    end

    // Expected code from the ideal count
    // A trial is kept when f x 320 ns / 4 is at most THRESHOLD, to within the one count of phase.
    function automatic real ideal_count(input logic [2:0] code);
        return vco_mhz(code) * 1.0e-3 * COUNT_NS / 4.0;
    endfunction

    function automatic logic [2:0] expected_code();
        logic [2:0] code;
        code = 3'b000;
        for (int bit_index = 2; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            if (ideal_count(code) > THRESHOLD + 0.5) code[bit_index] = 1'b0;
        end
        return code;
    endfunction

    function automatic bit expected_err();
        logic [2:0] code;
        code = expected_code();
        return (code == 3'd7 && ideal_count(3'd7) < ERR_LOW - 0.5) ||
               (code == 3'd0 && ideal_count(3'd1) > ERR_HIGH + 0.5);
    endfunction

    // Gated reference and divider activity
    int ref_edges_in_pd = 0;
    int divider_edges   = 0;

    always @(posedge dut.ref_gated) if (pd) ref_edges_in_pd++;
    always @(posedge dut.clk_div) divider_edges++;

    // Unknown outputs after the first reset
    // Icarus 13 returns 1 from $isunknown on a concatenation, so the reduction XOR is used instead.
    function automatic bit outputs_unknown();
        return (^{band, done, band_err}) === 1'bx;
    endfunction

    bit reset_seen   = 1'b0;
    int unknown_hits = 0;

    always @(band or done or band_err or posedge ref_clk) begin
        if (reset_seen && outputs_unknown()) unknown_hits++;
    end

    // Reference cycles since pd fell
    int ref_cycles = 0;

    always @(posedge ref_clk) ref_cycles++;

    // Clock edges of the reference domain, behind its stop gate
    int ref_domain_edges = 0;
    int ref_edges_before_ovr = 0;

    always @(posedge dut.ref_domain_clk) ref_domain_edges++;

    task automatic set_plan(input real f0_mhz, input real f7_mhz);
        plan_f0_mhz   = f0_mhz;
        plan_step_mhz = (f7_mhz - f0_mhz) / 7;
    endtask

    // Power down for 200 ns and enable again with a new frequency plan
    task automatic power_cycle(input real f0_mhz, input real f7_mhz);
        set_plan(f0_mhz, f7_mhz);
        pd = 1'b1;
        #200;
        pd = 1'b0;
    endtask

    // Power down, release pd at a chosen phase of ref_clk and follow one search
    task automatic search(input string name, input real release_phase_ns);
        logic [2:0] code_expected;
        bit         err_expected;
        int         cycles;
        int         edges_before;
        int         ref_edges_before;

        code_expected = expected_code();
        err_expected  = expected_err();

        pd = 1'b1;
        #200;
        @(posedge ref_clk);
        #(release_phase_ns);
        pd = 1'b0;
        ref_cycles = 0;
        #0.001;

        check(band == 3'd4 && dut.trial == 3'b100 && dut.count == 0 && !done,
              {name, ": search starts at code 4 with a clear count"});

        fork
            wait (done);
            #(70 * REF_PERIOD_NS);
        join_any
        disable fork;
        cycles = ref_cycles;
        #0.1;

        check(done, {name, ": done rises"});
        check(cycles <= 61, $sformatf("%s: done after %0d reference cycles, at most 61", name, cycles));
        check(cycles <= 64, $sformatf("%s: done after %0d reference cycles, limit 64", name, cycles));
        check(band == code_expected,
              $sformatf("%s: code %0d, expected %0d", name, band, code_expected));
        check(band_err == err_expected,
              $sformatf("%s: band_err %0b, expected %0b", name, band_err, err_expected));

        #1;
        edges_before = divider_edges;
        ref_edges_before = ref_domain_edges;
        #(10 * REF_PERIOD_NS);
        check(divider_edges == edges_before, {name, ": divider stopped after done"});
        check(ref_domain_edges == ref_edges_before, {name, ": reference domain clock stopped after done"});
        check(band == code_expected && done, {name, ": band and done hold"});

        $display("%-34s plan %6.1f to %6.1f MHz, code %0d, band_err %0b, %0d cycles", name,
                 vco_mhz(3'd0), vco_mhz(3'd7), band, band_err, cycles);
    endtask

    initial begin
        // Reset without clocks running
        // rst_n and pd start unknown so that asserting them is an edge for every async reset.
        #1;
        rst_n = 1'b0;
        pd    = 1'b0;
        #1;
        reset_seen = 1'b1;
        check(!outputs_unknown(), "outputs known in reset before any clock");
        check(done == 1'b0 && band_err == 1'b0 && band == 3'd4, "reset values");
        #100;
        pd = 1'b1;
        #50;
        rst_n = 1'b1;

        // Searches at the three plans and several release phases
        set_plan(285.0, 570.0);
        search("typical, phase 1 ns", 1.0);
        search("typical, phase 7 ns", 7.0);
        search("typical, phase 13 ns", 13.0);
        search("typical, phase 19.5 ns", 19.5);
        set_plan(200.0, 400.0);
        search("slow, phase 3 ns", 3.0);
        search("slow, phase 17 ns", 17.0);
        set_plan(400.0, 800.0);
        search("fast, phase 5 ns", 5.0);
        search("fast, phase 11 ns", 11.0);

        // Second search after a plan change
        set_plan(285.0, 570.0);
        search("typical again", 9.0);
        set_plan(200.0, 400.0);
        search("slow after typical", 9.0);
        set_plan(400.0, 800.0);
        search("fast after slow", 9.0);

        // No band reaches 400 MHz
        set_plan(150.0, 325.0);
        search("too slow, band_err", 4.0);
        set_plan(480.0, 760.0);
        search("too fast, band_err", 4.0);
        set_plan(200.0, 400.0);
        search("slow after band_err", 4.0);

        // pd in the middle of the second window
        power_cycle(285.0, 570.0);
        wait (dut.window);
        wait (!dut.window);
        wait (dut.window);
        #(5 * REF_PERIOD_NS + 3);
        pd = 1'b1;
        #1;
        check(!done && !band_err && band == 3'd4, "pd mid-window resets the search");
        #(1000);
        check(!done && band == 3'd4, "held in power-down");
        set_plan(400.0, 800.0);
        search("fast after pd mid-window", 6.0);

        // rst_n pulse mid-search
        power_cycle(285.0, 570.0);
        #(30 * REF_PERIOD_NS);
        rst_n = 1'b0;
        #1;
        check(!done && band == 3'd4 && dut.count == 0, "rst_n mid-search resets both domains");
        #50;
        rst_n = 1'b1;
        ref_cycles = 0;
        wait (done);
        #0.1;
        check(ref_cycles <= 61 && band == expected_code(),
              $sformatf("search after rst_n, code %0d in %0d cycles", band, ref_cycles));

        // Band override
        pd       = 1'b1;
        band_ovr = 1'b1;
        band_in  = 3'd7;
        #1;
        ref_edges_before_ovr = ref_domain_edges;
        check(band == 3'd7 && done && !band_err, "override applies band_in in power-down");
        #200;
        pd = 1'b0;
        band_in = 3'd5;
        #1;
        check(band == 3'd5 && done && !band_err, "override applies band_in at once");
        divider_edges = 0;
        #(80 * REF_PERIOD_NS);
        band_in = 3'd2;
        #1;
        check(band == 3'd2 && done && !band_err, "override follows band_in");
        check(divider_edges == 0, "divider idle under override");
        check(ref_domain_edges == ref_edges_before_ovr, "reference domain clock stopped under override");

        // Lowering band_ovr without pd starts a fresh search, so done never reports a code that no
        // whole search selected.
        set_plan(285.0, 570.0);
        band_ovr = 1'b0;
        ref_cycles = 0;
        #0.1;
        check(band == 3'd4 && !done && !band_err, "band_ovr falling starts a search at code 4 with done low");
        wait (done);
        #0.1;
        check(ref_cycles <= 61 && band == expected_code() && band_err == expected_err(),
              $sformatf("search after band_ovr falls, code %0d in %0d cycles", band, ref_cycles));

        // band_ovr raised and lowered inside a search
        ref_cycles = 0;
        pd = 1'b1;
        #200;
        pd = 1'b0;
        ref_cycles = 0;
        wait (ref_cycles == 30);
        band_ovr = 1'b1;
        band_in  = 3'd7;
        #1;
        check(band == 3'd7 && done && !band_err, "band_ovr inside a search applies band_in at once");
        wait (ref_cycles == 40);
        band_ovr = 1'b0;
        ref_cycles = 0;
        #0.1;
        check(!done && band == 3'd4, "band_ovr falling inside a search restarts it");
        wait (done);
        #0.1;
        check(ref_cycles <= 61 && band == expected_code(),
              $sformatf("restarted search, code %0d in %0d cycles", band, ref_cycles));

        set_plan(200.0, 400.0);
        search("search after override", 8.0);

        // Reference running through a long power-down
        pd = 1'b1;
        #(2000);
        pd = 1'b0;
        #(80 * REF_PERIOD_NS);

        check(ref_edges_in_pd == 0,
              $sformatf("gated reference quiet in power-down (%0d edges)", ref_edges_in_pd));
        check(unknown_hits == 0, $sformatf("no unknown outputs after reset (%0d hits)", unknown_hits));

        $display("failures = %0d", failed);
        $display("reset_unknowns = %0d", unknown_hits);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "band search testbench failed");
        $finish;
    end

endmodule
