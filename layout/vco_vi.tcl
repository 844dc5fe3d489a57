# vco_vi layout: lvt input fingers, R_s amid the reference resistor units, bias and switches

# device sizes, um
set input_w 4
set input_l 0.5
set input_nf 8
set rs_w 0.69
set rs_length 7.4
set unit_w 0.69
set unit_length 9.9
set switch_w 5
set switch_l 0.15
set pair_w 4
set pair_l 1
set supply_w 2
set supply_l 0.15
set clamp_w 0.42
set clamp_l 0.15

# helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mcon {x y} {
    box values [expr {$x - 0.085}]um [expr {$y - 0.085}]um [expr {$x + 0.085}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc place {name cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

cellname create vco_vi
load vco_vi

# Fixed offsets below (0.155, 0.57, 0.63, 0.22, 0.48, 2.66 and the like) are where the kit's
# generators put their diffusion strips, gate pads and guard rings at the sizes above. Check them
# against the generated cells after a size change.

# device cells
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $unit_w l $unit_length guard 0]
set rs [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $rs_w l $rs_length guard 0]
set input [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $input_w l $input_l nf $input_nf topc 1 botc 0 guard 1]
set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $pair_w l $pair_l nf 2 topc 1 botc 0 guard 1]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $switch_w l $switch_l nf 2 guard 1]
set clamp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $clamp_w l $clamp_l nf 1 topc 1 botc 0 guard 1]
set supply [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $supply_w l $supply_l nf 1 topc 1 botc 0 guard 1]

# resistor array
# Stripe 10 is R_s, stripes 1 to 9 and 11 to 19 are the reference units xrr1 to xrr18, and
# stripes 0 and 20 are dummies tied to vss at both ends.
set pitch 1.17
proc stripe_x {i} { return [expr {($i - 10) * $::pitch}] }
proc pad_y {length} { return [expr {($length - 0.16) / 2.0 + 1.08}] }
set unit_pad [pad_y $unit_length]
set rs_pad [pad_y $rs_length]

for {set i 0} {$i <= 20} {incr i} {
    if {$i == 10} {
        place xrs $rs 0 0
    } else {
        place xr$i $unit [stripe_x $i] 0
    }
}

set ring_x [expr {10 * $pitch + $unit_w / 2.0 + 0.565}]
set ring_y [expr {$unit_pad + 1.08 + 0.565}]
box values -${ring_x}um -${ring_y}um ${ring_x}um ${ring_y}um
sky130::subconn_guard_draw

# series links, serpentine from rtop at the top of stripe 1 to vbref at the top of stripe 19
proc link {i j side} {
    set y [expr {$side * $::unit_pad}]
    rect metal1 [expr {[stripe_x $i] - 0.295}] [expr {$y - 0.35}] [expr {[stripe_x $j] + 0.295}] [expr {$y + 0.35}]
}
foreach i {1 3 5 7 12 14 16 18} { link $i [expr {$i + 1}] -1 }
foreach i {2 4 6 8 11 13 15 17} { link $i [expr {$i + 1}] 1 }

# jumper from stripe 9 to stripe 11 under the bottom end of R_s
set jump_y [expr {-$unit_pad - 1.05 - 0.27}]
rect metal1 [expr {[stripe_x 9] - 0.295}] [expr {$jump_y - 0.23}] [expr {[stripe_x 11] + 0.295}] $jump_y
foreach i {9 11} {
    rect metal1 [expr {[stripe_x $i] - 0.295}] [expr {$jump_y - 0.23}] [expr {[stripe_x $i] + 0.295}] [expr {-$unit_pad}]
}

# dummies: both ends to the guard ring, stripe 20 also to the vss rail
set rail_x 13.0
foreach side {1 -1} {
    set y [expr {$side * $unit_pad}]
    rect metal1 [expr {-$ring_x - 0.2}] [expr {$y - 0.35}] [expr {[stripe_x 0] + 0.295}] [expr {$y + 0.35}]
    mcon -$ring_x $y
    rect metal1 [expr {[stripe_x 20] - 0.295}] [expr {$y - 0.35}] [expr {$rail_x + 0.5}] [expr {$y + 0.35}]
    mcon $ring_x $y
}

# top row: input device over R_s, sink and diode pair sharing its guard ring side, clamp
set row_y [expr {$ring_y + 0.085 + 0.82 + $input_w / 2.0 + 0.715}]
set input_pitch [expr {$input_l + 0.29}]
set input_half [expr {$input_nf / 2.0 * $input_pitch + 0.57}]
set pair_pitch [expr {$pair_l + 0.29}]
set pair_x [expr {$input_half + $pair_pitch + 0.57}]
place xin $input 0 $row_y
place xpair $pair $pair_x $row_y

# strip and gate pad rows, shared by the input and the pair because both are input_w wide
set strip_bottom [expr {$row_y - $input_w / 2.0 - 0.155}]
set strip_top [expr {$row_y + $input_w / 2.0 - 0.155}]
set gate_y1 [expr {$strip_top + 0.16}]
set gate_y2 [expr {$strip_top + 0.39}]
set bar_y1 [expr {$ring_y + 0.5}]
set bar_y2 [expr {$bar_y1 + 0.3}]

# input gates, vctrl
rect metal1 [expr {-$input_nf / 2.0 * $input_pitch + 0.165}] $gate_y1 [expr {$input_nf / 2.0 * $input_pitch - 0.165}] $gate_y2
set top_y [expr {$row_y + $input_w / 2.0 + 1.4}]
rect metal1 [expr {-$input_pitch - 0.15}] $gate_y1 [expr {-$input_pitch + 0.15}] $top_y
pin vctrl metal1 [expr {-$input_pitch - 0.15}] [expr {$top_y - 0.3}] [expr {-$input_pitch + 0.15}] $top_y

# input sources (even strips) down to the src bar, R_s top end up to it
for {set k 0} {$k <= $input_nf} {incr k 2} {
    set x [expr {($k - $input_nf / 2.0) * $input_pitch}]
    rect metal1 [expr {$x - 0.115}] $bar_y1 [expr {$x + 0.115}] [expr {$strip_bottom + 0.1}]
}
rect metal1 [expr {-$input_nf / 2.0 * $input_pitch - 0.115}] $bar_y1 [expr {$pair_x - $pair_pitch + 0.115}] $bar_y2
rect metal1 -0.2 [expr {$rs_pad}] 0.2 $bar_y2

# input drains (odd strips) on metal2, iout
set drain_y [expr {$row_y - 0.155}]
for {set k 1} {$k < $input_nf} {incr k 2} {
    via1 [expr {($k - $input_nf / 2.0) * $input_pitch}] $drain_y
}
rect metal2 [expr {(1 - $input_nf / 2.0) * $input_pitch - 0.15}] [expr {$drain_y - 0.18}] \
    [expr {($input_nf / 2.0 - 1) * $input_pitch + 0.15}] [expr {$drain_y + 0.18}]
rect metal2 [expr {$input_pitch - 0.15}] $drain_y [expr {$input_pitch + 0.15}] $top_y
pin iout metal2 [expr {$input_pitch - 0.15}] [expr {$top_y - 0.3}] [expr {$input_pitch + 0.15}] $top_y

# sink drain to src, shared source to the vss bar, diode drain up to both gates
set sink_x [expr {$pair_x - $pair_pitch}]
set diode_x [expr {$pair_x + $pair_pitch}]
rect metal1 [expr {$sink_x - 0.115}] $bar_y1 [expr {$sink_x + 0.115}] [expr {$strip_bottom + 0.1}]
rect metal1 [expr {$pair_x - 0.115}] $bar_y1 [expr {$pair_x + 0.115}] [expr {$strip_bottom + 0.1}]
rect metal1 [expr {$pair_x - 0.145}] $bar_y1 [expr {$pair_x + 0.145}] [expr {$row_y - $pair_w / 2.0 - 0.45}]
mcon $pair_x [expr {$row_y - $pair_w / 2.0 - 0.63}]
rect metal1 [expr {$pair_x - $pair_pitch + 0.165}] $gate_y1 [expr {$diode_x + 0.115}] $gate_y2
rect metal1 [expr {$diode_x - 0.115}] [expr {$strip_top - 0.1}] [expr {$diode_x + 0.115}] $gate_y2

# vss bar to the right rail
rect metal1 [expr {$pair_x - 0.115}] $bar_y1 [expr {$rail_x + 0.5}] $bar_y2

# clamp beside the pair, drain on the vbref line
set vbref_y [expr {$strip_bottom + 0.22}]
set clamp_x [expr {$pair_x + $pair_pitch + 0.57 + 0.085 + 0.6 + 0.875}]
set clamp_y [expr {$vbref_y + 0.235}]
place xclamp $clamp $clamp_x $clamp_y
via1 [expr {$clamp_x - 0.22}] $vbref_y
rect metal1 [expr {$clamp_x + 0.105}] $bar_y1 [expr {$clamp_x + 0.335}] [expr {$clamp_y - 0.3}]
mcon [expr {$clamp_x + 0.22}] [expr {$clamp_y - 0.84}]

# vbref: diode drain, clamp drain and the top of stripe 19
via1 $diode_x $vbref_y
set ref_x [stripe_x 19]
rect metal1 [expr {$ref_x - 0.2}] $unit_pad [expr {$ref_x + 0.2}] [expr {$ring_y + 0.3}]
via1 $ref_x [expr {$ring_y + 0.13}]
rect metal2 [expr {$diode_x - 0.15}] [expr {$vbref_y - 0.18}] [expr {$ref_x + 0.15}] [expr {$vbref_y + 0.18}]
rect metal2 [expr {$ref_x - 0.15}] $ring_y [expr {$ref_x + 0.15}] $vbref_y
pin vbref metal2 [expr {$ref_x - 0.15}] [expr {$vbref_y - 0.18}] [expr {$ref_x + 0.15}] [expr {$vbref_y + 0.18}]

# supply switch over stripe 1, source up to vdd, drain down to rtop
set supply_x [expr {[stripe_x 1] - 0.18}]
set supply_y [expr {$row_y - 0.7}]
place xrsw $supply $supply_x $supply_y 270
set rtop_x [stripe_x 1]
rect metal1 [expr {$rtop_x - 0.2}] $unit_pad [expr {$rtop_x + 0.2}] [expr {$supply_y - 0.2}]
rect metal1 [expr {$rtop_x - 0.2}] [expr {$supply_y + 0.2}] [expr {$rtop_x + 0.2}] $top_y
mcon $rtop_x [expr {$supply_y + 0.79}]
pin vdd metal1 [expr {$rtop_x - 0.2}] [expr {$top_y - 0.3}] [expr {$rtop_x + 0.2}] $top_y

# enb on metal3 over the top, to the supply switch and clamp gates
set enb_y [expr {$top_y - 0.15}]
set enb_left [expr {$supply_x - 2.1}]
rect metal1 $enb_left [expr {$supply_y - 0.145}] [expr {$supply_x - 1.025}] [expr {$supply_y + 0.145}]
rect metal1 [expr {$clamp_x - 0.145}] [expr {$clamp_y + 0.3}] [expr {$clamp_x + 0.145}] [expr {$clamp_y + 1.45}]
foreach {x y} [list $enb_left $supply_y $clamp_x [expr {$clamp_y + 1.3}]] {
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$enb_y + 0.15}]
}
rect metal3 [expr {$enb_left - 0.15}] [expr {$enb_y - 0.15}] [expr {$clamp_x + 0.15}] [expr {$enb_y + 0.15}]
pin enb metal3 [expr {$enb_left - 0.15}] [expr {$enb_y - 0.15}] [expr {$enb_left + 0.15}] [expr {$enb_y + 0.15}]

# series switches under the array, turned so the strips run along x
set switch_y [expr {-$ring_y - 0.085 - 0.4 - 1.135}]
place xsw $switch 0 $switch_y 90

# rbot: bottom of R_s to both switch drains
via1 0 [expr {-$rs_pad}]
via1 0 [expr {$switch_y + 0.48}]
via1 0 [expr {$switch_y - 0.48}]
rect metal2 -0.15 [expr {$switch_y - 0.48}] 0.15 [expr {-$rs_pad}]

# en: both gate pads joined below the switches
set en_y [expr {$switch_y - 1.65}]
rect metal1 -4.2 [expr {$switch_y + 0.095}] -2.66 [expr {$switch_y + 0.385}]
rect metal1 2.66 [expr {$switch_y - 0.385}] 4.2 [expr {$switch_y - 0.095}]
rect metal1 -4.2 [expr {$en_y - 0.15}] -3.9 [expr {$switch_y + 0.385}]
rect metal1 3.9 [expr {$en_y - 0.15}] 4.2 [expr {$switch_y - 0.095}]
rect metal1 -4.2 [expr {$en_y - 0.15}] 4.2 [expr {$en_y + 0.15}]
set bottom_y [expr {$en_y - 1.4}]
via1 2.0 $en_y
rect metal2 1.85 $bottom_y 2.15 $en_y
pin en metal2 1.85 $bottom_y 2.15 [expr {$bottom_y + 0.3}]

# switch source to the bottom vss rail, guard ring tied on the way
set vss_y [expr {$bottom_y + 0.4}]
via1 -1.2 $switch_y
mcon -1.2 [expr {$switch_y - 1.05}]
via1 -1.2 [expr {$switch_y - 1.05}]
via1 -1.2 [expr {$vss_y + 0.25}]
rect metal2 -1.35 [expr {$vss_y + 0.25}] -1.05 $switch_y
rect metal1 -1.5 $vss_y [expr {$rail_x + 0.5}] [expr {$vss_y + 0.5}]
rect metal1 $rail_x $vss_y [expr {$rail_x + 0.5}] $bar_y2
pin vss metal1 [expr {$rail_x}] $vss_y [expr {$rail_x + 0.5}] [expr {$vss_y + 0.5}]

gds write vco_vi.gds
quit -noprompt
