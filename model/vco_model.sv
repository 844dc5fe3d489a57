// Real-number model of the VCO macro for chip simulations. The ring runs on one current, the V-to-I
// current plus the band DAC's units, so the model computes f = F(a(vctrl) + band) with the current
// counted in DAC units. F is the frequency of the eight codes at 1.0 V and a(v) the V-to-I current
// counted from its value at 1.0 V; both are fitted per corner by benches/model.py.

`timescale 1ns / 1ps

module vco_model #(
    parameter string PARAMS  = "model/params/tt_1v80_27c.params",
    parameter real   STEP_NS = 0.005,
    parameter bit    NOISE   = 1'b1,
    parameter int    SEED    = 1
) (
    input  real        vctrl,
    input  logic [2:0] band,
    input  logic       pd,
    output logic       clk_out
);

    localparam int CODES    = 8;
    localparam int OUTSIDE  = 16;

    // Parameters from the file
    real freq_hz [CODES];
    real gain_coef [4];
    real fit_low_v;
    real fit_high_v;
    real outside_v [OUTSIDE];
    real outside_units [OUTSIDE];
    int  outside_count;
    real lag_ns;
    real noise_nv;
    int  search_code;

    // Derived at load
    real slope_hz [CODES];
    real curve_low_hz;
    real curve_high_hz;
    real noise_sigma_v;
    real lag_factor;
    real knot_v [OUTSIDE + 2];
    real knot_units [OUTSIDE + 2];
    int  knots;

    // Parameter file
    // One "name value" pair a line, arrays as name[index]; '#' starts a comment. A missing, unknown
    // or unreadable entry stops the simulation, so a garbled set never runs.
    task automatic load_params();
        string path;
        string line;
        string key;
        real   value;
        int    handle;
        int    index;
        int    found;
        int    units_count;

        if (!$value$plusargs("vco_model_params=%s", path)) path = PARAMS;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "vco_model: cannot open %s", path);

        found = 0;
        outside_count = 0;
        units_count = 0;
        while ($fgets(line, handle)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "vco_model: %s: unreadable line: %s", path, line);

            if ($sscanf(key, "freq_hz[%d]", index) == 1 && index >= 0 && index < CODES) begin
                freq_hz[index] = value;
                found |= 1 << index;
            end else if ($sscanf(key, "gain_coef[%d]", index) == 1 && index >= 0 && index < 4) begin
                gain_coef[index] = value;
                found |= 1 << (8 + index);
            end else if ($sscanf(key, "outside_v[%d]", index) == 1 && index >= 0 && index < OUTSIDE) begin
                outside_v[index] = value;
                if (index + 1 > outside_count) outside_count = index + 1;
            end else if ($sscanf(key, "outside_units[%d]", index) == 1 && index >= 0 && index < OUTSIDE) begin
                outside_units[index] = value;
                if (index + 1 > units_count) units_count = index + 1;
            end else if (key == "fit_low_v") begin
                fit_low_v = value;
                found |= 1 << 12;
            end else if (key == "fit_high_v") begin
                fit_high_v = value;
                found |= 1 << 13;
            end else if (key == "lag_ns") begin
                lag_ns = value;
                found |= 1 << 14;
            end else if (key == "noise_nv") begin
                noise_nv = value;
                found |= 1 << 15;
            end else if (key == "search_code") begin
                search_code = int'(value);
                found |= 1 << 16;
            end else begin
                $fatal(1, "vco_model: %s: unknown entry %s", path, key);
            end
        end
        $fclose(handle);

        if (found != 32'h0001_ffff) $fatal(1, "vco_model: %s: entries missing (mask %h)", path, found);
        if (outside_count < 2 || units_count != outside_count)
            $fatal(1, "vco_model: %s: outside points incomplete", path);
        if (!(lag_ns > 0.0) || noise_nv < 0.0 || !(fit_high_v > fit_low_v))
            $fatal(1, "vco_model: %s: lag, noise or fit range out of range", path);
        for (int k = 1; k < CODES; k++)
            if (!(freq_hz[k] > freq_hz[k - 1])) $fatal(1, "vco_model: %s: F does not rise with the code", path);
        for (int k = 1; k < outside_count; k++)
            if (!(outside_v[k] > outside_v[k - 1])) $fatal(1, "vco_model: %s: outside points not in order", path);
    endtask

    // Monotone slopes of F (Fritsch and Carlson)
    // The end slopes are those of the parabola through the three end codes, which also carries F
    // beyond codes 0 and 7.
    task automatic derive();
        real step [CODES - 1];

        for (int k = 0; k < CODES - 1; k++) step[k] = freq_hz[k + 1] - freq_hz[k];
        for (int k = 1; k < CODES - 1; k++) begin
            if (step[k - 1] * step[k] <= 0.0) slope_hz[k] = 0.0;
            else slope_hz[k] = 2.0 / (1.0 / step[k - 1] + 1.0 / step[k]);
        end

        curve_low_hz  = step[1] - step[0];
        curve_high_hz = step[CODES - 2] - step[CODES - 3];
        slope_hz[0]         = step[0] - curve_low_hz / 2.0;
        slope_hz[CODES - 1] = step[CODES - 2] + curve_high_hz / 2.0;
        if (slope_hz[0] < 0.0) slope_hz[0] = 0.0;
        if (slope_hz[CODES - 1] < 0.0) slope_hz[CODES - 1] = 0.0;

        knots = 0;
        for (int n = 0; n < outside_count; n++) begin
            if (outside_v[n] < fit_low_v) begin
                knot_v[knots] = outside_v[n];
                knot_units[knots] = outside_units[n];
                knots++;
            end
        end
        knot_v[knots] = fit_low_v;
        knot_units[knots] = cubic_units(fit_low_v);
        knot_v[knots + 1] = fit_high_v;
        knot_units[knots + 1] = cubic_units(fit_high_v);
        knots += 2;
        for (int n = 0; n < outside_count; n++) begin
            if (outside_v[n] > fit_high_v) begin
                knot_v[knots] = outside_v[n];
                knot_units[knots] = outside_units[n];
                knots++;
            end
        end

        lag_factor = 1.0 - $exp(-STEP_NS / lag_ns);
        noise_sigma_v = NOISE ? noise_nv * 1.0e-9 * $sqrt(1.0 / (STEP_NS * 1.0e-9) / 2.0) : 0.0;
    endtask

    // F: ring frequency against current in DAC units
    // Beyond the end codes F follows the end parabola until its slope has fallen to half the end
    // slope, and goes on straight from there, so it rises without a ceiling; it never goes below zero.
    function automatic real end_freq(input real freq, input real slope, input real curve, input real offset);
        real bend;
        real straight;

        straight = 0.0;
        if (curve * offset < 0.0 && slope > 0.0) begin
            bend = -slope / (2.0 * curve);
            if ((offset < 0.0 ? -offset : offset) > (bend < 0.0 ? -bend : bend)) begin
                straight = offset - bend;
                offset = bend;
            end
        end
        return freq + slope * offset + curve * offset * offset / 2.0 + (slope + curve * offset) * straight;
    endfunction

    function automatic real ring_freq(input real units);
        real t;
        real freq;
        int  k;

        if (units < 0.0) begin
            freq = end_freq(freq_hz[0], slope_hz[0], curve_low_hz, units);
        end else if (units > CODES - 1) begin
            freq = end_freq(freq_hz[CODES - 1], slope_hz[CODES - 1], curve_high_hz, units - (CODES - 1));
        end else begin
            k = int'($floor(units));
            if (k > CODES - 2) k = CODES - 2;
            t = units - k;
            freq = (1.0 + t * t * (2.0 * t - 3.0)) * freq_hz[k] + t * (t - 1.0) * (t - 1.0) * slope_hz[k] +
                   t * t * (3.0 - 2.0 * t) * freq_hz[k + 1] + t * t * (t - 1.0) * slope_hz[k + 1];
        end
        return freq > 0.0 ? freq : 0.0;
    endfunction

    // a(v): V-to-I current in DAC units, counted from 1.0 V
    // A cubic in (v - 1.0) over the fitted range. Outside it, straight pieces through the measured
    // points of the searched code, which join the cubic at the range ends.
    function automatic real cubic_units(input real v);
        real x;
        x = v - 1.0;
        return gain_coef[0] + x * (gain_coef[1] + x * (gain_coef[2] + x * gain_coef[3]));
    endfunction

    function automatic real control_units(input real v);
        int k;

        if (v >= fit_low_v && v <= fit_high_v) return cubic_units(v);
        k = 0;
        while (k < knots - 2 && v > knot_v[k + 1]) k++;
        return knot_units[k] + (knot_units[k + 1] - knot_units[k]) * (v - knot_v[k]) / (knot_v[k + 1] - knot_v[k]);
    endfunction

    function automatic real target_freq(input real v, input logic [2:0] code);
        return ring_freq(control_units(v) + code);
    endfunction

    // Phase integration
    // The frequency follows its target through a first-order lag of lag_ns, which also sets the
    // wake after pd falls. Noise is a Gaussian sample each step at the control input.
    real phase;
    real freq_now;
    real vctrl_noisy;
    int  seed;

    initial begin
        load_params();
        derive();
        seed     = SEED;
        phase    = 0.0;
        freq_now = 0.0;
        clk_out  = 1'b1;
    end

    always begin
        #(STEP_NS);
        if (pd === 1'b1 || (^{pd, band}) === 1'bx) begin
            phase    = 0.0;
            freq_now = 0.0;
            clk_out  = (pd === 1'b1) ? 1'b1 : 1'bx;
        end else begin
            vctrl_noisy = vctrl;
            if (noise_sigma_v > 0.0) vctrl_noisy += noise_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
            freq_now += (target_freq(vctrl_noisy, band) - freq_now) * lag_factor;
            phase += freq_now * STEP_NS * 1.0e-9;
            if (clk_out && phase >= 0.5) clk_out = 1'b0;
            if (phase >= 1.0) begin
                phase -= 1.0;
                clk_out = 1'b1;
            end
        end
    end

endmodule
