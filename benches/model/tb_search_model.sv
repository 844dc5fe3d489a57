// Band search around vco_model at one corner's fitted parameters: two searches at 1.0 V control

`timescale 1ns / 1ps

module tb_search_model;

    localparam real REF_PERIOD_NS = 20.0;

    real        vctrl = 1.0;
    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic [2:0] band;
    logic       done;
    logic       band_err;
    logic       clk_out;

    vco_model vco (
        .vctrl  (vctrl),
        .band   (band),
        .pd     (pd),
        .clk_out(clk_out)
    );

    vco_band_search search (
        .clk_vco (clk_out),
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .band_ovr(1'b0),
        .band_in (3'd0),
        .band    (band),
        .done    (done),
        .band_err(band_err)
    );

    always #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;

    int failed = 0;
    int ref_cycles = 0;

    always @(posedge ref_clk) ref_cycles++;

    task automatic check(input bit condition, input string name);
        if (!condition) begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    // Codes that the successive approximation can reach from the model's frequencies at 1.0 V. A
    // trial is kept when its count, f x 320 ns / 4 give or take one, is at most THRESHOLD, so a trial
    // whose ideal count lies between THRESHOLD and THRESHOLD + 1 may go either way.
    localparam int THRESHOLD = 33;

    function automatic bit reachable(input int code);
        int   final_code;
        int   trial;
        real  count;
        bit   keep;

        for (int choices = 0; choices < 8; choices++) begin
            final_code = 0;
            for (int bit_index = 2; bit_index >= 0; bit_index--) begin
                trial = final_code | (1 << bit_index);
                count = vco.target_freq(1.0, trial[2:0]) * 1.0e-9 * 16 * REF_PERIOD_NS / 4.0;
                if (count <= THRESHOLD) keep = 1'b1;
                else if (count >= THRESHOLD + 1) keep = 1'b0;
                else keep = choices[bit_index];
                if (keep) final_code = trial;
            end
            if (final_code == code) return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic search_once(input string name, input real release_ns);
        int cycles;

        pd = 1'b1;
        #200;
        @(posedge ref_clk);
        #(release_ns);
        pd = 1'b0;
        ref_cycles = 0;
        fork
            wait (done);
            #(70 * REF_PERIOD_NS);
        join_any
        disable fork;
        cycles = ref_cycles;
        #(5 * REF_PERIOD_NS);

        check(done, {name, ": done rises"});
        check(cycles <= 64, $sformatf("%s: done after %0d reference cycles, limit 64", name, cycles));
        check(reachable(band), $sformatf("%s: code %0d, which the model's frequencies do not lead to", name, band));
        check(reachable(vco.search_code),
              $sformatf("%s: the transistors' code %0d, which the model's frequencies do not lead to", name,
                        vco.search_code));
        check(!band_err, {name, ": band_err low"});
        $display("* %s: code %0d (transistors %0d), band_err %0b, %0d cycles", name, band, vco.search_code, band_err,
                 cycles);
    endtask

    // rst_n and pd start unknown, so that asserting them is an edge for every asynchronous reset
    initial begin
        #1;
        rst_n = 1'b0;
        pd    = 1'b1;
        #50 rst_n = 1'b1;
        search_once("first search", 3.0);
        search_once("second search", 11.0);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
