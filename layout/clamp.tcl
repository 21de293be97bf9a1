# Clamp layout

namespace eval blocks {}

# Draw the clamps M7 (outp) and M8 (outn) about the axis
#
# Each clamp is one multi-finger nfet_01v8_lvt cell, diode-connected
# from its tank node to vdd. The generator alternates the gate contacts
# of short fingers between top and bottom, so a poly bar joins every
# gate along the top and one met1 rail picks them up there. Drains on
# the tank node join the rail, and sources on vdd rise to met5 at the
# axis.
proc blocks::clamp {} {
    set nf [lay::count vco clamp_nf]
    set w [lay::grid [expr {[lay::size vco clamp_w] / $nf}]]
    set l [lay::size vco clamp_l]
    set cell [lay::start hopcoil_vco_clamp]
    set mos [lay::mos sky130_fd_pr__nfet_01v8_lvt $w $l $nf 1 1]
    set pitch [dict get $mos pitch]
    lassign [dict get $mos top] t1 t2
    set edge [lay::edge]
    set half [expr {$w / 2.0}]
    set y_drain [expr {$w / 4.0}]
    set y_source [expr {-$w / 4.0}]

    set x [expr {$nf * $pitch / 2.0 + 1.6}]
    set pins {}
    set sources {}
    foreach {name side sign} {m7 outp -1 m8 outn 1} {
        set xc [expr {$sign * $x}]
        set diffusions [lay::put $mos $name $xc 0.0]
        if {$sign > 0} {
            set diffusions [lreverse $diffusions]
        }

        # Bar every gate together on top and widen the pads below
        lay::rect poly [expr {[lindex $diffusions 0] - 0.1}] [expr {$t1 - 0.08}] [expr {[lindex $diffusions end] + 0.1}] [expr {$t2 + 0.08}]
        lassign [dict get $mos bottom] b1 b2
        for {set f 0} {$f < $nf} {incr f 2} {
            set xf [expr {$xc + ($f - ($nf - 1) / 2.0) * $pitch}]
            lay::rect m1 [expr {$xf - 0.19}] [expr {$b1 - 0.03}] [expr {$xf + 0.19}] [expr {$b2 + 0.03}]
        }

        # Put drains on the outer side of each pair of fingers
        set j 0
        foreach xs $diffusions {
            if {$j % 2 == 0} {
                lay::contact via1 $xs $y_drain
            } else {
                lay::contact via1 $xs $y_source
                lappend sources $xs
            }
            incr j
        }

        # Join the drains to the rail and lead both out to the trunk
        set outer [expr {$sign * ($edge - 1.6)}]
        set rail_low [expr {$t1 - 0.03}]
        set rail_high [expr {$t2 + 0.03}]
        set inner [lindex $diffusions end]
        lay::rect m1 [expr {min($outer, $inner)}] $rail_low [expr {max($outer, $inner)}] $rail_high
        lay::rect m2 [expr {min($outer, $inner) - 0.13}] [expr {$y_drain - 0.3}] [expr {max($outer, $inner) + 0.13}] [expr {$y_drain + 0.3}]
        lay::rect m2 [expr {$outer - 0.2}] [expr {$y_drain - 0.3}] [expr {$outer + 0.2}] [expr {($t1 + $t2) / 2.0}]
        set y_rail [expr {($t1 + $t2) / 2.0}]
        dict set pins $side [lay::riser $outer $y_rail]
    }

    # Join the sources and rise to met5 at the axis
    set sources [lsort -real $sources]
    lay::rect m2 [lindex $sources 0] [expr {$y_source - 0.3}] [lindex $sources end] [expr {$y_source + 0.3}]
    lay::contact via2 0.0 $y_source 1.2 0.5
    lay::contact via3 0.0 $y_source 1.2 0.5
    lay::rect m4 -0.8 [expr {$y_source - 0.3}] 0.8 [expr {$y_source + 1.6}]
    lay::contact via4 0.0 [expr {$y_source + 0.95}]
    lay::rect m5 -0.8 [expr {$y_source - 0.3}] 0.8 [expr {$y_source + 2.2}]
    dict set pins vdd [list m5 -0.8 [expr {$y_source - 0.3}] 0.8 [expr {$y_source + 2.2}]]

    # Draw a substrate tap below each clamp
    set y_tap [expr {-$half - 1.0}]
    foreach {x1 x2} [list [expr {-$edge}] -1.0 1.0 $edge] {
        lay::rect psubdiff $x1 [expr {$y_tap - 0.17}] $x2 [expr {$y_tap + 0.17}]
        lay::rect psc [expr {$x1 + 0.13}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.13}] [expr {$y_tap + 0.085}]
        lay::rect li [expr {$x1 + 0.05}] [expr {$y_tap - 0.085}] [expr {$x2 - 0.05}] [expr {$y_tap + 0.085}]
    }
    dict set pins taps [list [list li [expr {-$edge + 0.05}] [expr {$y_tap - 0.085}] [expr {-$edge + 0.35}] [expr {$y_tap + 0.085}]] \
        [list li [expr {$edge - 0.35}] [expr {$y_tap - 0.085}] [expr {$edge - 0.05}] [expr {$y_tap + 0.085}]]]
    return [dict merge [dict create cell $cell] $pins]
}
