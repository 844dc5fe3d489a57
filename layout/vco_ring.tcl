# vco_ring layout, five identical starved stages in a folded row

# device sizes, total width over fingers as in cells/vco_ring.spice
set ps_w 40;   set ps_l 0.5;  set ps_nf 8
set pi_w 9;    set pi_l 0.35; set pi_nf 2
set ni_w 3;    set ni_l 0.15
set ne_w 3;    set ne_l 0.15
set ns_w 16;   set ns_l 0.5;  set ns_nf 4
set pull_w 0.42; set pull_l 0.15
set invp_w 0.84; set invn_w 0.42; set inv_l 0.15

# wiring
set ring_gap 0.5
set gap_pn 1.2
set rail_band 2.3
set track_pitch 1.0
# Neighbouring tracks carry nodes two stages apart, which swing nearly in
# phase. Consecutive nodes side by side would double their coupling (Miller).
set track_order {n1 n3 out n2 n4}
set track_width 0.3
set stub_width 0.42
set wire2 0.3
set rail_width 1.0
set supply_width 0.8

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

drc off
snap internal
cellname rename (UNNAMED) vco_ring

# geometry helpers, microns in and internal units (5 nm) out
proc i {v} { return [expr {int(round($v * 200.0))}] }
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [i $x0]i [i $y0]i [i $x1]i [i $y1]i
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer x y0 y1 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# A cut with its enclosures, the longer enclosure of each metal along the
# wire that meets it (h or v), so that no pad sticks out of a wire.
proc pad {layer x y along across dir} {
    if {$dir eq "h"} {
        rect $layer [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
    } else {
        rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    }
}

proc via1 {x y m1dir m2dir} {
    pad via1 $x $y 0.13 0.13 h
    pad m1 $x $y 0.18 0.13 $m1dir
    pad m2 $x $y 0.18 0.13 $m2dir
}

proc via2 {x y m2dir} {
    pad via2 $x $y 0.14 0.14 h
    pad m2 $x $y 0.19 0.14 $m2dir
    pad m3 $x $y 0.19 0.165 v
}

proc via3 {x y} {
    pad via3 $x $y 0.16 0.16 h
    pad m4 $x $y 0.165 0.165 h
    pad m3 $x $y 0.21 0.16 h
}

# Places a kit device with its guard ring centred on (x, y). Returns the
# ring half sizes, the stripe centre line and the finger pitch, so that
# the wiring follows the generator when a size changes.
proc device {name type w l nf topc botc x y} {
    set fw [grid [expr {double($w) / $nf}]]
    box values 0 0 0 0
    magic::gencell sky130::$type $name w $fw l $l nf $nf m 1 guard 1 \
        topc $topc botc $botc full_metal 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set halfx [expr {($x1 - $x0) / 400.0}]
    set halfy [expr {($y1 - $y0) / 400.0}]
    move to [i [expr {$x - $halfx}]]i [i [expr {$y - $halfy}]]i
    # the well or pwell marker reaches 0.265 um past the ring centre line
    set ringx [expr {$halfx - 0.265}]
    set ringy [expr {$halfy - 0.265}]
    if {[string match *pfet* $type]} { set polycont 0.32 } else { set polycont 0.275 }
    # a one-sided gate contact moves the fingers away from it
    set shift [grid [expr {($botc - $topc) * ($polycont + 0.035) / 2.0}]]
    return [dict create x $x y $y ringx $ringx ringy $ringy yc [expr {$y + $shift}] \
        fw $fw l $l nf $nf pitch [expr {$l + 0.29}] polycont $polycont]
}

proc stripe_x {d j} {
    return [expr {[dict get $d x] + ($j - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc gate_x {d j} {
    return [expr {[dict get $d x] + ($j + 0.5 - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc stripe_top {d} { return [expr {[dict get $d yc] + [dict get $d fw] / 2.0}] }
proc stripe_bottom {d} { return [expr {[dict get $d yc] - [dict get $d fw] / 2.0}] }

# gate contact row below (side -1) or above (side 1) the fingers, merged into one m1 bar
proc gate_bar {d side {x0 ""} {x1 ""}} {
    set y [expr {[dict get $d yc] + $side * ([dict get $d fw] / 2.0 + [dict get $d polycont])}]
    set half [expr {max(0.145, ([dict get $d l] - 0.16) / 2.0 + 0.06)}]
    set left [expr {[gate_x $d 0] - $half}]
    set right [expr {[gate_x $d [expr {[dict get $d nf] - 1}]] + $half}]
    if {$x0 ne ""} { set left [expr {min($left, $x0)}] }
    if {$x1 ne ""} { set right [expr {max($right, $x1)}] }
    hwire m1 $left $right $y 0.23
    return $y
}

# m2 strap over the listed stripes, a via on each
proc strap {d stripes y {x0 ""} {x1 ""}} {
    global wire2
    set xs {}
    foreach j $stripes {
        set x [stripe_x $d $j]
        via1 $x $y v h
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.18}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.18}]
    if {$x0 ne ""} { set left [expr {min($left, $x0)}] }
    if {$x1 ne ""} { set right [expr {max($right, $x1)}] }
    hwire m2 $left $right $y $wire2
}

# local interconnect from a source contact to its own guard ring
proc tie {d j side} {
    set edge [expr {[dict get $d x] + $side * [dict get $d ringx]}]
    hwire li [stripe_x $d $j] $edge [dict get $d yc] 0.17
}

proc even_stripes {nf} { set s {}; for {set j 0} {$j <= $nf} {incr j 2} { lappend s $j }; return $s }
proc odd_stripes {nf} { set s {}; for {set j 1} {$j <= $nf} {incr j 2} { lappend s $j }; return $s }

# probe the ring sizes that set the stage pitch and the row heights
foreach {probe type w l nf topc botc} [list \
    ps $pfet_lvt $ps_w $ps_l $ps_nf 0 1 \
    pi $pfet_lvt $pi_w $pi_l $pi_nf 0 1 \
    ni $nfet $ni_w $ni_l 1 1 0 \
    ns $nfet $ns_w $ns_l $ns_nf 1 0] {
    set size($probe) [device probe_$probe $type $w $l $nf $topc $botc 0 0]
    select cell probe_$probe
    delete
}
proc ring {probe key} { global size; return [dict get $size($probe) $key] }

# Row heights with the ps ring centred on y = 0. Guard rings of
# neighbouring devices are kept apart and joined in li, because Magic
# refuses contact rows of two subcells that partly overlap.
set y_ps 0.0
set y_pi [expr {$y_ps - [ring ps ringy] - $ring_gap - [ring pi ringy]}]
set y_ni [expr {$y_pi - [ring pi ringy] - $gap_pn - [ring ni ringy]}]
set y_ns [expr {$y_ni - [ring ni ringy] - $rail_band - [ring ns ringy]}]
# the widest of the starvers and the rows with a pull slot beside them
set half [expr {max([ring ps ringx], [ring ns ringx], \
    [ring pi ringx] + $ring_gap + 1.58, [ring ni ringx] + $ring_gap + 2.1)}]
set pitch [expr {2.0 * $half + $ring_gap}]

# enable rails between the inverter row and the NMOS starvers
set y_enb [expr {$y_ni - [ring ni ringy] - 0.7}]
set y_en [expr {$y_enb - 0.9}]

# ring tracks over the inverters, and the two stubs of every stage
set tracks {}
for {set k 0} {$k < 5} {incr k} {
    lappend tracks [expr {$y_pi - 1.3 - $k * $track_pitch}]
}
set stub_top [expr {$y_pi - 1.0}]
set stub_bottom [expr {[lindex $tracks end] - 0.3}]
set out_offset -1.3
set in_offset [expr {$out_offset + $pitch / 2.0}]

proc bridge_v {x y0 y1} { vwire li $x $y0 $y1 0.17 }
proc bridge_h {y x0 x1} { hwire li $x0 $x1 $y 0.17 }

# One stage. extra is nand (series enable NMOS and pull-up on en), down
# (pull-down on enb) or up (pull-up on en). Node wiring is the same in
# every stage, only the pull device under it changes.
proc stage {index x extra} {
    global ps_w ps_l ps_nf pi_w pi_l pi_nf ni_w ni_l ne_w ne_l
    global ns_w ns_l ns_nf pull_w pull_l pfet pfet_lvt nfet ring_gap wire2
    global y_ps y_pi y_ni y_ns y_en y_enb stub_top stub_bottom stub_width
    global out_offset in_offset

    set ps [device xps$index $pfet_lvt $ps_w $ps_l $ps_nf 0 1 $x $y_ps]
    set pi [device xpi$index $pfet_lvt $pi_w $pi_l $pi_nf 0 1 $x $y_pi]
    set ni [device xni$index $nfet $ni_w $ni_l 1 1 0 $x $y_ni]
    set ns [device xns$index $nfet $ns_w $ns_l $ns_nf 1 0 $x $y_ns]

    # well ties from ring to ring
    set y0 [expr {$y_ps - [dict get $ps ringy]}]
    set y1 [expr {$y_pi + [dict get $pi ringy]}]
    bridge_v [expr {$x - 0.9}] $y0 $y1
    bridge_v [expr {$x + 0.9}] $y0 $y1
    bridge_v [expr {$x - 0.5}] [expr {$y_ni - [dict get $ni ringy]}] \
        [expr {$y_ns + [dict get $ns ringy]}]

    # starver, sources up to vdd, drains sa on the inner stripes
    foreach j [even_stripes $ps_nf] {
        vwire m1 [stripe_x $ps $j] [expr {[stripe_top $ps] - 0.2}] [expr {[stripe_top $ps] + 0.4}] 0.23
    }
    set sa_ps [expr {[stripe_bottom $ps] + 0.4}]
    strap $ps [odd_stripes $ps_nf] $sa_ps
    set tap [expr {min([gate_x $ps 0], $x - 1.0)}]
    set bar [gate_bar $ps -1 [expr {$tap - 0.2}]]
    via1 $tap $bar h h
    via2 $tap $bar h

    # inverter PMOS, source sa in the middle, drains n outside
    # Keep sa to the one middle via and a straight drop from the starver
    # strap. Its charge is dumped onto n at every edge.
    set sa_pi [expr {[stripe_top $pi] - 0.4}]
    set n_pi [expr {[stripe_bottom $pi] + 0.4}]
    strap $pi [odd_stripes $pi_nf] $sa_pi
    vwire m2 $x $sa_ps $sa_pi $wire2
    set in_x [expr {$x + $in_offset}]
    set out_x [expr {$x + $out_offset}]
    set in_pi [gate_bar $pi -1 "" [expr {$in_x + 0.2}]]

    # pull-up slot beside the inverter PMOS, drain on the n strap
    set pull_x [expr {$x - [dict get $pi ringx] - $ring_gap - 0.79}]
    set n_left [expr {$pull_x + 0.22 - 0.18}]
    strap $pi [even_stripes $pi_nf] $n_pi $n_left
    if {$extra eq "up" || $extra eq "nand"} {
        set pu [device xpu$index $pfet $pull_w $pull_l 1 0 1 $pull_x [expr {$n_pi - 0.18}]]
        via1 [stripe_x $pu 1] $n_pi v h
        tie $pu 0 -1
        bridge_h [dict get $pu y] [expr {$pull_x + 0.79}] [expr {$x - [dict get $pi ringx]}]
        set gate [gate_bar $pu -1 [expr {$pull_x - 0.6}]]
        via1 [expr {$pull_x - 0.45}] $gate h v
        vwire m2 [expr {$pull_x - 0.45}] $y_en $gate 0.26
        via2 [expr {$pull_x - 0.45}] $y_en v
    }

    # inverter NMOS, gate from the PMOS gate bar, drain on n
    set in_ni [gate_bar $ni 1]
    vwire m1 $x $in_ni $in_pi 0.2
    set n_ni [expr {$y_ni + 0.8}]
    set n_x [stripe_x $pi 0]
    set pull_nx [expr {$x - 1.58 - $ring_gap}]
    vwire m2 $n_x $n_pi $n_ni $wire2
    hwire m2 [expr {$pull_nx + 0.22 - 0.18}] [expr {[stripe_x $ni 0] + 0.18}] $n_ni $wire2
    via1 [stripe_x $ni 0] $n_ni v h

    # pull-down slot left of the inverter NMOS
    if {$extra eq "down"} {
        set pd [device xpd$index $nfet $pull_w $pull_l 1 0 1 $pull_nx [expr {$n_ni - 0.155}]]
        via1 [stripe_x $pd 1] $n_ni v h
        tie $pd 0 -1
        bridge_h [dict get $pd y] [expr {$pull_nx + 0.79}] [expr {$x - 0.79}]
        set gate [gate_bar $pd -1]
        via1 $pull_nx $gate h v
        vwire m2 $pull_nx $y_enb $gate 0.26
        via2 $pull_nx $y_enb v
    }

    # NMOS starver, sources down to vss, drains sn inside
    foreach j [even_stripes $ns_nf] {
        vwire m1 [stripe_x $ns $j] [expr {[stripe_bottom $ns] - 0.4}] [expr {[stripe_bottom $ns] + 0.2}] 0.23
    }
    set sn_ns [expr {[stripe_top $ns] - 0.4}]
    set tap [expr {min([gate_x $ns 0], $x - 1.0)}]
    set bar [gate_bar $ns 1 [expr {$tap - 0.2}]]
    via1 $tap $bar h h
    via2 $tap $bar h
    set source_y [expr {$y_ni - 1.0}]
    if {$extra eq "nand"} {
        # series enable NMOS right of the inverter NMOS, se1 joined in m1
        set ne_x [expr {$x + 1.58 + $ring_gap}]
        set ne [device xne$index $nfet $ne_w $ne_l 1 0 1 $ne_x $y_ni]
        bridge_h $y_ni [expr {$x + 0.79}] [expr {$ne_x - 0.79}]
        hwire m1 [stripe_x $ni 1] [stripe_x $ne 0] [expr {$y_ni + 0.3}] 0.2
        set gate [gate_bar $ne -1 "" [expr {$ne_x + 1.1}]]
        via1 [expr {$ne_x + 0.95}] $gate h v
        vwire m2 [expr {$ne_x + 0.95}] $y_en $gate 0.26
        via2 [expr {$ne_x + 0.95}] $y_en v
        set sn_x [stripe_x $ne 1]
    } else {
        set sn_x [stripe_x $ni 1]
    }
    via1 $sn_x $source_y v v
    vwire m2 $sn_x $source_y $sn_ns $wire2
    strap $ns [odd_stripes $ns_nf] $sn_ns "" [expr {$sn_x + 0.15}]

    # node stubs, the same in every stage
    vwire m3 $out_x $stub_bottom $stub_top $stub_width
    via2 $out_x $n_pi h
    vwire m3 $in_x $stub_bottom $stub_top $stub_width
    via1 $in_x $in_pi h h
    via2 $in_x $in_pi h
}

# Folded order 1 4 2 5 3 with the input stub half a pitch right of the
# output stub, so every hop, the return from stage 5 included, is 2.5
# pitches long.
set order {1 4 2 5 3}
set extras {1 nand 2 down 3 up 4 down 5 up}
foreach index $order {
    set x_of($index) [expr {[lsearch $order $index] * $pitch}]
    stage $index $x_of($index) [dict get $extras $index]
}

# hop tracks, one per node on m4
set nodes {n1 n2 n3 n4 out}
for {set k 0} {$k < 5} {incr k} {
    set from [expr {$k + 1}]
    set to [expr {$k == 4 ? 1 : $k + 2}]
    set y [lindex $tracks [lsearch $track_order [lindex $nodes $k]]]
    set x0 [expr {$x_of($from) + $out_offset}]
    set x1 [expr {$x_of($to) + $in_offset}]
    hwire m4 [expr {min($x0, $x1) - 0.165}] [expr {max($x0, $x1) + 0.165}] $y $track_width
    via3 $x0 $y
    via3 $x1 $y
    lappend hops "[lindex $nodes $k] [format %.2f [expr {abs($x1 - $x0)}]]"
}
puts "hop lengths (um): [join $hops {, }]"

# row extent
set left [expr {-[ring ps ringx]}]
set right [expr {4 * $pitch + [ring ps ringx]}]

# one well under the starver row, whatever the starver width
rect nwell [expr {$left - 0.265}] [expr {$y_ps - [ring ps ringy] - 0.265}] \
    [expr {$right + 0.265}] [expr {$y_ps + [ring ps ringy] + 0.265}]

# local enable inverter at the right end
set invp_x [expr {$right + $ring_gap + 0.79}]
set invp [device xpinv $pfet $invp_w $inv_l 1 0 1 $invp_x $y_ps]
tie $invp 0 -1
bridge_h [dict get $invp y] $right [expr {$invp_x - 0.79}]
set invn_x [expr {4 * $pitch + [ring ns ringx] + $ring_gap + 0.79}]
set invn [device xninv $nfet $invn_w $inv_l 1 1 0 $invn_x [expr {$y_ns + 1.4}]]
tie $invn 0 -1
bridge_h [dict get $invn y] [expr {4 * $pitch + [ring ns ringx]}] [expr {$invn_x - 0.79}]
set enb_x [expr {$invp_x + 1.2}]
set en_x [expr {$enb_x + 0.7}]
hwire m1 [stripe_x $invp 1] [expr {$enb_x + 0.18}] [dict get $invp yc] 0.2
via1 $enb_x [dict get $invp yc] h v
hwire m1 [stripe_x $invn 1] [expr {$enb_x + 0.18}] [dict get $invn yc] 0.2
via1 $enb_x [dict get $invn yc] h v
vwire m2 $enb_x [dict get $invn yc] [dict get $invp yc] $wire2
via2 $enb_x $y_enb v
set gate [gate_bar $invp -1 "" [expr {$en_x + 0.18}]]
via1 $en_x $gate h v
vwire m2 $en_x $y_en $gate $wire2
via2 $en_x $y_en v
set gate [gate_bar $invn 1]
vwire m1 $invn_x $gate $y_en 0.23
via1 $invn_x $y_en v v
via2 $invn_x $y_en v

# supplies on m1 over the outer guard ring edges, tapped in each column
set vdd_ring [expr {$y_ps + [ring ps ringy]}]
set vdd_bottom [expr {$y_ps + [ring ps yc] + [ring ps fw] / 2.0 + 0.16}]
set vss_ring [expr {$y_ns - [ring ns ringy]}]
set vss_top [expr {$y_ns + [ring ns yc] - [ring ns fw] / 2.0 - 0.16}]
set end [expr {$en_x + 0.3}]
rect m1 $left $vdd_bottom $end [expr {$vdd_ring + $supply_width}]
rect m1 $left [expr {$vss_ring - $supply_width}] $end $vss_top
for {set c 0} {$c < 5} {incr c} {
    set x [expr {$c * $pitch}]
    foreach {probe y} [list ps $vdd_ring ns $vss_ring] {
        set reach [expr {[ring $probe ringx] - 0.4}]
        rect mcon [expr {$x - $reach}] [expr {$y - 0.085}] [expr {$x + $reach}] [expr {$y + 0.085}]
    }
}

# bias and enable rails on m3
set rails [dict create \
    vbp [expr {$y_ps + [ring ps yc] - [ring ps fw] / 2.0 - [ring ps polycont]}] \
    vbn [expr {$y_ns + [ring ns yc] + [ring ns fw] / 2.0 + [ring ns polycont]}]]
foreach net {vbp vbn} {
    hwire m3 $left [expr {4 * $pitch + 2.0}] [dict get $rails $net] $rail_width
}
hwire m3 $left [expr {$en_x + 0.2}] $y_en 0.5
hwire m3 [expr {min($x_of(2), $x_of(4)) - 2.6}] [expr {$enb_x + 0.2}] $y_enb 0.5

# ports on the rails at the left end, out on the stub of stage 5
proc port_label {name layer x y} {
    box values [i [expr {$x - 0.1}]]i [i [expr {$y - 0.1}]]i [i [expr {$x + 0.1}]]i [i [expr {$y + 0.1}]]i
    label $name c $layer
    port make
}
port_label vdd metal1 [expr {$left + 0.3}] [expr {$vdd_ring + $supply_width / 2.0}]
port_label vss metal1 [expr {$left + 0.3}] [expr {$vss_ring - $supply_width / 2.0}]
port_label vbp metal3 [expr {$left + 0.3}] [dict get $rails vbp]
port_label vbn metal3 [expr {$left + 0.3}] [dict get $rails vbn]
port_label en metal3 [expr {$left + 0.3}] $y_en
port_label out metal3 [expr {$x_of(5) + $out_offset}] [expr {$stub_bottom + 0.2}]

# area
select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) / 200.0}]
set height [expr {($y1 - $y0) / 200.0}]
puts [format "vco_ring area: %.2f um x %.2f um = %.0f um^2" $width $height [expr {$width * $height}]]

gds write vco_ring.gds
quit -noprompt
