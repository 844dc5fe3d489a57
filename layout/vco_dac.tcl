# vco_dac layout: seven unit sinks and two dummies in a 3 x 3 common centroid

set unit_w 4
set unit_l 1
set switch_w 1
set switch_l 0.15

# Offsets of the kit generator's nfet (guard 0) from its centre: the diffusion contact strips sit
# 0.145 um beyond the gate edge, the gate pads 0.275 um beyond the channel ends, and the device
# reaches 0.29 um past the gate in x and 0.44 um past the channel in y.
proc strip_x {l} { expr {$l / 2.0 + 0.145} }
proc pad_y {w} { expr {$w / 2.0 + 0.275} }
proc half_x {l} { expr {$l / 2.0 + 0.29} }
proc half_y {w} { expr {$w / 2.0 + 0.44} }

set unit_strip [strip_x $unit_l]
set unit_pad [pad_y $unit_w]
set switch_strip [strip_x $switch_l]
set switch_pad [pad_y $switch_w]

# tile pitch and switch position
set switch_x [expr {[half_x $unit_l] + 0.345 + [half_x $switch_l]}]
set pitch_x [expr {$switch_x + [half_x $switch_l] + 0.545 + [half_x $unit_l]}]
set pitch_y [expr {2 * [half_y $unit_w] + 0.72}]

# track heights in a row
set vbref_y $unit_pad
set upper_y $switch_pad
set iout_y 0
set lower_y [expr {-$switch_pad}]
set vss_y [expr {-$unit_w / 2.0 + 0.4}]

# bit and schematic index of each tile, top row first (d is a dummy)
set plan {
    {b2 b1 b2}
    {d  b0 d}
    {b2 b1 b2}
}
set names {
    {3 1 4}
    {- 0 -}
    {5 2 6}
}

proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with its metal1 ends along x (h) or along y (v)
proc via1 {x y dir} {
    set a 0.13
    set b 0.18
    rect via1 [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
    if {$dir eq "h"} {
        rect m1 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
        rect m2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    } else {
        rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
        rect m2 [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
    }
}

# two-cut via1 for the vss straps, metal1 ends along y
proc vss_via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.34}] [expr {$x + 0.13}] [expr {$y + 0.34}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.29}] [expr {$x + 0.18}] [expr {$y + 0.29}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# one kit nfet with its centre at x y
proc nfet {name x y w l} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
}

load vco_dac -silent

# devices and their local wiring
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 3} {incr col} {
        set bit [lindex $plan [expr {2 - $row}] $col]
        set index [lindex $names [expr {2 - $row}] $col]
        if {$bit eq "d"} { set index "d$col" }
        set x [expr {$col * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        set sx [expr {$x + $switch_x}]

        nfet xu$index $x $y $unit_w $unit_l
        nfet xs$index $sx $y $switch_w $switch_l

        # unit drain to switch source
        rect m1 [expr {$x + $unit_strip - 0.115}] [expr {$y - 0.3}] \
            [expr {$sx - $switch_strip + 0.115}] [expr {$y + 0.3}]

        # Both switch gate pads get the metal of a via, because a bare pad is under the metal1
        # minimum area.
        foreach pad [list $switch_pad [expr {-$switch_pad}]] {
            rect m1 [expr {$sx - 0.18}] [expr {$y + $pad - 0.13}] [expr {$sx + 0.18}] [expr {$y + $pad + 0.13}]
        }

        # unit source to vss
        vss_via [expr {$x - $unit_strip}] [expr {$y + $vss_y}]

        if {$bit eq "d"} {
            # Dummies tie gate, source and drain to vss, so LVS drops them.
            rect m1 [expr {$x - $unit_strip - 0.115}] [expr {$y + $unit_w / 2.0 - 0.1}] \
                [expr {$x - $unit_strip + 0.25}] [expr {$y + $unit_pad + 0.115}]
            rect m1 [expr {$x + $unit_strip - 0.25}] [expr {$y - $unit_pad - 0.115}] \
                [expr {$x + $unit_strip + 0.115}] [expr {$y - $unit_w / 2.0 + 0.1}]
            rect m1 [expr {$sx - $switch_strip - 0.115}] [expr {$y + $switch_w / 2.0 - 0.05}] \
                [expr {$sx - 0.05}] [expr {$y + $switch_pad + 0.115}]
            rect m1 [expr {$sx + 0.05}] [expr {$y - $switch_pad - 0.115}] \
                [expr {$sx + $switch_strip + 0.115}] [expr {$y - $switch_w / 2.0 + 0.05}]
            continue
        }

        # gate, code and output
        via1 $x [expr {$y + $vbref_y}] h
        via1 [expr {$sx + $switch_strip}] [expr {$y + $iout_y}] v
        if {$bit eq "b1"} {
            via1 $sx [expr {$y + $lower_y}] h
        } else {
            via1 $sx [expr {$y + $upper_y}] h
        }
    }
}

# array edges and spines
set left [expr {-[half_x $unit_l]}]
set right [expr {2 * $pitch_x + $switch_x + [half_x $switch_l]}]
set bottom [expr {-[half_y $unit_w]}]
set top [expr {2 * $pitch_y + [half_y $unit_w]}]
set vbref_spine [expr {$left - 1.0}]
set iout_spine [expr {$right + 0.9}]
set b0_spine [expr {$iout_spine + 1.0}]
set b1_spine [expr {$b0_spine + 1.0}]
set b2_spine [expr {$b1_spine + 1.0}]
set ring_left [expr {$vbref_spine - 0.9}]
set ring_right [expr {$b2_spine + 0.9}]
set ring_bottom [expr {$bottom - 0.9}]
set ring_top [expr {$top + 0.9}]
set edge [expr {$ring_top + 1.0}]

# row tracks on metal2
set last_unit [expr {2 * $pitch_x}]
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m2 [expr {$vbref_spine - 0.19}] [expr {$y + $vbref_y - 0.13}] \
        [expr {$last_unit + 0.18}] [expr {$y + $vbref_y + 0.13}]
    via2 $vbref_spine [expr {$y + $vbref_y}]
    rect m2 $ring_left [expr {$y + $vss_y - 0.35}] $ring_right [expr {$y + $vss_y + 0.35}]
    vss_via $ring_left [expr {$y + $vss_y}]
    vss_via $ring_right [expr {$y + $vss_y}]
    rect m2 $switch_x [expr {$y + $iout_y - 0.13}] [expr {$iout_spine + 0.14}] [expr {$y + $iout_y + 0.13}]
    via2 $iout_spine [expr {$y + $iout_y}]
    if {$row == 1} {
        rect m2 $switch_x [expr {$y + $upper_y - 0.13}] [expr {$b0_spine + 0.14}] [expr {$y + $upper_y + 0.13}]
        via2 $b0_spine [expr {$y + $upper_y}]
    } else {
        rect m2 $switch_x [expr {$y + $upper_y - 0.13}] [expr {$b2_spine + 0.14}] [expr {$y + $upper_y + 0.13}]
        via2 $b2_spine [expr {$y + $upper_y}]
        rect m2 $switch_x [expr {$y + $lower_y - 0.13}] [expr {$b1_spine + 0.14}] [expr {$y + $lower_y + 0.13}]
        via2 $b1_spine [expr {$y + $lower_y}]
    }
}

# spines on metal3, out over the top of the ring
proc spine {x y} {
    global edge
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.165}] [expr {$x + 0.2}] $edge
}
spine $vbref_spine $vbref_y
spine $iout_spine $iout_y
spine $b0_spine [expr {$pitch_y + $upper_y}]
spine $b1_spine $lower_y
spine $b2_spine $upper_y

# substrate guard ring, strapped in metal1
box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
sky130::subconn_guard_draw
foreach side {bottom top} {
    set y [set ring_$side]
    rect mcon [expr {$ring_left + 0.3}] [expr {$y - 0.085}] [expr {$ring_right - 0.3}] [expr {$y + 0.085}]
    rect m1 [expr {$ring_left - 0.25}] [expr {$y - 0.25}] [expr {$ring_right + 0.25}] [expr {$y + 0.25}]
}
foreach side {left right} {
    set x [set ring_$side]
    rect mcon [expr {$x - 0.085}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.085}] [expr {$ring_top - 0.3}]
    rect m1 [expr {$x - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$x + 0.25}] [expr {$ring_top + 0.25}]
}

# ports
proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin vss m1 [expr {($ring_left + $ring_right) / 2.0}] $ring_bottom
pin vbref m3 $vbref_spine [expr {$edge - 0.3}]
pin b0 m3 $b0_spine [expr {$edge - 0.3}]
pin b1 m3 $b1_spine [expr {$edge - 0.3}]
pin b2 m3 $b2_spine [expr {$edge - 0.3}]
pin iout m3 $iout_spine [expr {$edge - 0.3}]

gds write vco_dac.gds
quit -noprompt
