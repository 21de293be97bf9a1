# Bias resistor layout

namespace eval blocks {}

# Draw the reference resistor R1 and the vb divider R2, R3
#
# R1 is folded into an odd number of res_high_po segments in series,
# which LVS merges back into one resistor, so that it ends on vdd at
# its top right beside R2. The segments' lengths add up to the
# schematic's exactly on the 0.01 um grid.
proc blocks::bias {} {
    set w [lay::size vco bias_w]
    set length [lay::size vco bias_l]
    set divider_w [lay::size vco vb_w]
    set top_l [lay::size vco vb_top_l]
    set bottom_l [lay::size vco vb_bottom_l]
    set widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set high ""
    set xhigh ""
    foreach {value tag} $widths {
        if {abs($w - $value) < 1e-9} { set high $tag }
        if {abs($divider_w - $value) < 1e-9} { set xhigh $tag }
    }
    if {$high eq ""} {
        lay::fail "sizes: vco(bias_w) = $w um is not a width of the kit's res_high_po"
    }
    if {$xhigh eq ""} {
        lay::fail "sizes: vco(vb_w) = $divider_w um is not a width of the kit's res_xhigh_po"
    }
    set cell [lay::start hopcoil_vco_bias]

    # Split R1 into segments on the grid
    set count [expr {int(ceil($length / 14.0))}]
    if {$count % 2 == 0} {
        incr count
    }
    set hundredths [expr {int(round($length * 100.0))}]
    set lengths {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lengths [expr {($hundredths / $count + ($i < $hundredths % $count ? 1 : 0)) / 100.0}]
    }

    # Place the segments side by side, bottoms aligned
    set pitch [expr {$w + 1.4}]
    set x0 [expr {-($count + 1) * $pitch}]
    set ends {}
    set index 0
    foreach segment $lengths {
        set resistor [lay::device sky130_fd_pr__res_high_po_$high w $w l $segment guard 0]
        lassign [lay::extent $resistor m1] - - - half
        set x [expr {$x0 + $index * $pitch}]
        lay::place $resistor r1_$index $x $half
        lappend ends [list $x [expr {2.0 * $half}]]
        incr index
    }

    # Join the segments alternately at top and bottom
    set pad [expr {$w / 2.0 - 0.05}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $ends $i] xa ha
        lassign [lindex $ends [expr {$i + 1}]] xb hb
        if {$i % 2 == 0} {
            set y [expr {min($ha, $hb) - 0.2}]
        } else {
            set y 0.2
        }
        lay::rect m1 [expr {$xa - $pad}] [expr {$y - 0.2}] [expr {$xb + $pad}] [expr {$y + 0.2}]
    }
    lassign [lindex $ends end] x_top h_top
    lassign [lindex $ends 0] x_first -

    # Place the divider right of R1
    set divider_top [lay::device sky130_fd_pr__res_xhigh_po_$xhigh w $divider_w l $top_l guard 0]
    set divider_bottom [lay::device sky130_fd_pr__res_xhigh_po_$xhigh w $divider_w l $bottom_l guard 0]
    lassign [lay::extent $divider_top m1] - - - top_half
    lassign [lay::extent $divider_bottom m1] - - - bottom_half
    set x_divider [expr {$x_top + $pitch}]
    set y_bottom $bottom_half
    set y_top [expr {2.0 * $bottom_half + 0.6 + $top_half}]
    lay::place $divider_bottom r3 $x_divider $y_bottom
    lay::place $divider_top r2 $x_divider $y_top
    lay::rect m1 [expr {$x_divider - 0.125}] [expr {2.0 * $bottom_half - 0.3}] [expr {$x_divider + 0.125}] [expr {2.0 * $bottom_half + 0.9}]
    set y_vb [expr {2.0 * $bottom_half + 0.3}]

    # Tie R1's end and R2's top to vdd at the axis
    set y_vdd [expr {max($h_top, $y_top + $top_half) + 0.8}]
    lay::rect m1 [expr {$x_top - $pad}] [expr {$h_top - 0.4}] [expr {$x_top + $pad}] [expr {$y_vdd + 0.2}]
    lay::rect m1 [expr {$x_divider - 0.125}] [expr {$y_top + $top_half - 0.4}] [expr {$x_divider + 0.125}] [expr {$y_vdd + 0.2}]
    lay::rect m1 [expr {$x_top - $pad}] [expr {$y_vdd - 0.4}] 0.9 [expr {$y_vdd + 0.4}]
    lay::stack m1 m4 0.0 $y_vdd 1.2 0.6
    lay::rect m4 -0.8 [expr {$y_vdd - 0.45}] 0.8 [expr {$y_vdd + 1.6}]
    lay::contact via4 0.0 [expr {$y_vdd + 0.9}]
    lay::rect m5 -0.8 [expr {$y_vdd - 0.45}] 0.8 [expr {$y_vdd + 2.2}]

    # Lead vb out on met2 and nbias on met1
    lay::contact via1 $x_divider $y_vb
    lay::rect m2 $x_divider [expr {$y_vb - 0.25}] [expr {$x_divider + 1.5}] [expr {$y_vb + 0.25}]
    return [dict create cell $cell \
        vdd [list m5 -0.8 [expr {$y_vdd - 0.45}] 0.8 [expr {$y_vdd + 2.2}]] \
        vb [list m2 [expr {$x_divider + 1.0}] [expr {$y_vb - 0.25}] [expr {$x_divider + 1.5}] [expr {$y_vb + 0.25}]] \
        nbias [list m1 [expr {$x_first - $pad}] 0.0 [expr {$x_first + $pad}] 0.4] \
        vss [list m1 [expr {$x_divider - 0.125}] 0.0 [expr {$x_divider + 0.125}] 0.4]]
}
