# vco_band_search onto sky130_fd_sc_hd, run from the checkout root with yosys -c

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $liberty]} { error "no Liberty at $liberty" }

proc excluding {patterns} {
    set args {}
    foreach pattern $patterns { lappend args -dont_use $pattern }
    return $args
}

# The hierarchy is kept through mapping and flattened at the end, so that abc maps the
# reference gate on its own and cannot move an inverter in front of it.
yosys read_slang --keep-hierarchy rtl/vco_band_search.sv
yosys hierarchy -check -top vco_band_search
yosys synth -top vco_band_search

# flip-flops
# Only the reset and set flops are allowed, so enables become a mux in front of the D pin.
set flops_unused {
    *_[02-9] *__dfbb* *__dfrbp* *__dfrtn* *__dfsbp* *__dfxbp* *__dfxtp* *__ed* *__sd* *__sed*
    *__dl*
}
yosys dfflibmap -liberty $liberty {*}[excluding $flops_unused]

# gates
# The cell set is kept to inv, nand2, nor2, a21oi, o21ai, mux2, xor2 and xnor2 at drive 1,
# because the sign-off configuration names each cell type. buf_1 stays allowed because abc
# stops with status B when the library has no buffer, although it places none here.
set gates_unused {
    *_[02-9] *__a2111* *__a211* *__a21b* *__a21o_* *__a22* *__a2bb* *__a3* *__a4* *__and*
    *__buf_[02-9]* *__bufbuf* *__bufinv* *__c* *__d* *__e* *__f* *__h* *__l* *__ma* *__mux2i*
    *__mux4* *__nand2b* *__nand3* *__nand4* *__nor2b* *__nor3* *__nor4* *__o2111* *__o211*
    *__o21a_* *__o21b* *__o22* *__o2bb* *__o3* *__o4* *__or* *__p* *__s* *__xnor3* *__xor3*
}
yosys abc -liberty $liberty {*}[excluding $gates_unused]
yosys flatten
yosys opt_clean -purge

# netlists
yosys tee -o build/logic/vco_band_search_cells.stat stat -liberty $liberty
yosys write_verilog -noattr build/logic/vco_band_search_cells.v
yosys write_json build/logic/vco_band_search_cells.json
