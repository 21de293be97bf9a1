# Varactor layout

namespace eval blocks {}

# Draw the varactors M5 (gate outp) and M6 (gate outn) about the axis
#
# Each is one multi-finger cell with its gate contacts on top, joined
# by a rail that leaves outwards to its side's tank trunk. Sources and
# drains all sit on vtune, joined by one met2 strap across both cells.
proc blocks::varactor {} {
    set nf [lay::count vco var_nf]
    set w [lay::grid [expr {[lay::size vco var_w] / $nf}]]
    set l [lay::size vco var_l]
    set cell [lay::start hopcoil_vco_varactor]
    set mos [lay::mos sky130_fd_pr__nfet_01v8 $w $l $nf 1 0]
    set pitch [dict get $mos pitch]
    lassign [dict get $mos top] t1 t2
    set edge [lay::edge]

    # Place the two cells, mirrored
    set x [expr {$nf * $pitch / 2.0 + 1.0}]
    set pins {}
    set strips {}
    foreach {name side sign} {m5 outp -1 m6 outn 1} {
        set xc [expr {$sign * $x}]
        set diffusions [lay::put $mos $name $xc 0.0 [expr {$sign < 0 ? 0 : "h"}]]
        lappend strips {*}$diffusions

        # Join the gates and lead them out to the trunk
        set outer [expr {$sign * ($edge - 1.6)}]
        set inner [expr {$xc - $sign * $nf * $pitch / 2.0}]
        lay::rect m1 [expr {min($outer, $inner)}] [expr {$t1 - 0.03}] [expr {max($outer, $inner)}] [expr {$t2 + 0.03}]
        set y_rail [expr {($t1 + $t2) / 2.0}]
        dict set pins $side [lay::riser $outer $y_rail]
    }

    # Join every diffusion on vtune
    set strips [lsort -real $strips]
    foreach xs $strips {
        lay::contact via1 $xs 0.0
    }
    lay::rect m2 [lindex $strips 0] -0.3 [lindex $strips end] 0.3
    lay::contact via2 0.0 0.0 0.4 0.4
    lay::rect m3 -0.3 [expr {-$w / 2.0 - 1.2}] 0.3 0.3
    dict set pins vtune [list m3 -0.3 [expr {-$w / 2.0 - 1.2}] 0.3 [expr {-$w / 2.0 - 0.7}]]

    # Draw a substrate tap below
    set y_tap [expr {-$w / 2.0 - 0.75}]
    lay::rect psubdiff [expr {-$edge}] [expr {$y_tap - 0.17}] -0.6 [expr {$y_tap + 0.17}]
    lay::rect psubdiff 0.6 [expr {$y_tap - 0.17}] $edge [expr {$y_tap + 0.17}]
    foreach {x1 x2} [list [expr {-$edge}] -0.6 0.6 $edge] {
        lay::rect psc [expr {$x1 + 0.13}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.13}] [expr {$y_tap + 0.085}]
        lay::rect li [expr {$x1 + 0.05}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.05}] [expr {$y_tap + 0.085}]
    }
    dict set pins taps [list [list li [expr {-$edge + 0.05}] [expr {$y_tap - 0.085}] [expr {-$edge + 0.35}] [expr {$y_tap + 0.085}]] \
        [list li [expr {$edge - 0.35}] [expr {$y_tap - 0.085}] [expr {$edge - 0.05}] [expr {$y_tap + 0.085}]]]
    return [dict merge [dict create cell $cell] $pins]
}
