# Gate modules and the divided-clock buffer

# slang names each module after its instance, so the plain names are restored first
foreach module {vco_band_search_ref_gate vco_band_search_clock_gate vco_band_search_clock_buffer} {
  set found [string trim [tee -q -s result.string select -list-mod "$module\$*"]]
  if {[llength $found] != 1} { error "expected one module $module, found '$found'" }
  yosys rename $found $module
  chtype -set $module t:$found
}

# The reference gates keep their own hierarchy, so that abc cannot merge them into the clock path
# or put an inverter straight on ref_clk.
setattr -mod -set keep_hierarchy 1 vco_band_search_ref_gate vco_band_search_clock_gate

# kit clock buffer in place of the behavioural one
delete vco_band_search_clock_buffer
read_verilog $::env(CLOCK_BUFFER_FILE)
hierarchy -check -top $::env(DESIGN_NAME)
