// Frequencies of vco_model at listed band codes and control voltages, noise off

`timescale 1ns / 1ps

module tb_model_points;

    localparam real SETTLE_NS = 150.0;
    localparam int  EDGES     = 200;

    real        vctrl = 1.0;
    logic [2:0] band  = 3'd0;
    logic       pd    = 1'b1;
    logic       clk_out;

    vco_model #(.NOISE(1'b0)) vco (
        .vctrl  (vctrl),
        .band   (band),
        .pd     (pd),
        .clk_out(clk_out)
    );

    // One point a line: name, band code, control in volts
    initial begin
        string path;
        string line;
        string name;
        int    code;
        real   control;
        int    handle;
        real   first;
        real   last;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points file");
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);

        #10 pd = 1'b0;
        while ($fgets(line, handle)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %d %f", name, code, control) != 3) $fatal(1, "unreadable point: %s", line);
            if (code < 0 || code > 7) $fatal(1, "band code %0d out of range", code);
            band  = code[2:0];
            vctrl = control;
            #(SETTLE_NS);

            // A clock slower than 50 MHz counts as stopped and prints zero.
            last = 0.0;
            fork
                begin
                    @(posedge clk_out);
                    first = $realtime;
                    repeat (EDGES) @(posedge clk_out);
                    last = $realtime;
                end
                #(EDGES * 20.0);
            join_any
            disable fork;
            $display("point %s = %.9e", name, last > 0.0 ? EDGES / ((last - first) * 1.0e-9) : 0.0);
        end
        $fclose(handle);
        $finish;
    end

endmodule
