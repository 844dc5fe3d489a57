# Band-search logic: reference, VCO and divided clocks

# Fastest VCO clock of a search (code 7 at 1.0 V control, fast corner) with margin. A project row
# holds the model bench's measured frequency below 1 / vco_period.
set vco_period 1.60
set ref_period 20.0
set div_period [expr {4 * $vco_period}]

# Exceptions name leaf cells and pins of the synthesised netlist, and OpenSTA only warns when a name
# matches nothing. Every pattern must match, so that a renamed register stops the flow.
proc matching {kind patterns} {
    set found {}
    foreach pattern $patterns {
        set objects [get_$kind $pattern]
        if {[llength $objects] == 0} { error "no $kind match $pattern" }
        lappend found {*}$objects
    }
    return $found
}

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name clk_vco -period $vco_period [get_ports clk_vco]

# The divided clock sits on the kit buffer after phase[1], not on the register's own output,
# because a generated clock on a divider register stops clock-tree synthesis.
create_generated_clock -name clk_div -source [get_ports clk_vco] -divide_by 4 \
    [matching pins {divided_clock_buffer.buffer/X}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay [expr {0.3 * $ref_period}] -clock ref_clk [all_outputs]

# pd and rst_n are asynchronous and reach the reference domain only through ref_sync's reset.
set_false_path -from [get_ports {pd rst_n}]

# band_ovr and band_in are quasi-static, and no flop samples them (band_ovr stops the divider
# through run_sync's reset).
set_false_path -from [get_ports {band_ovr band_in[*]}]

# band and band_err settle in the divided domain before done rises, and are read only with done.
set_false_path -from [get_clocks clk_div] -to [get_ports {band[*] band_err}]

# search_open and divider_enable reset two clk_vco synchronisers, which release on clk_vco.
set_false_path -from [get_clocks ref_clk] \
    -to [matching pins {clear_sync.stages*/RESET_B run_sync.stages*/RESET_B}]

# The divider can first rise on the clk_vco edge that releases clear_sync, so the removal check is
# dropped and recovery stays. Every divided flop then holds its reset value at D (the first window
# opens three reference cycles later), so a release beside a clk_div edge changes no flop.
set_false_path -hold -from [matching cells {clear_sync.stages\[1\]$_DFF_PN0_}] -to [get_clocks clk_div]

# window crossing
# window_sync is a two-flop synchroniser. The bound keeps the opening and closing edges of window
# within one divided-clock period of each other, so the count gains or loses at most one.
set window_launch [matching cells {window$_DFF_PN0_}]
set window_capture [matching pins {window_sync\[0\]$_DFF_PN0_/D}]
set_max_delay $div_period -ignore_clock_latency -from $window_launch -to $window_capture
set_false_path -hold -from $window_launch -to $window_capture
