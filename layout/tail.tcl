# Tail and mirror layout

namespace eval blocks {}

# Draw the tail M3 in two halves with the mirror M4 between them
#
# Gate contacts run on top only, joined by one rail on nbias that the
# mirror's drain also reaches. Sources drop straight onto a substrate
# tap below the row, so vss needs no strap. Tail drains join a met2
# strap that rises on met3 to the pair.
proc blocks::tail {} {
    set tail_nf [lay::count vco tail_nf]
    set tail_w [lay::grid [expr {[lay::size vco tail_w] / $tail_nf}]]
    set tail_l [lay::size vco tail_l]
    set mirror_nf [lay::count vco mirror_nf]
    set mirror_w [lay::grid [expr {[lay::size vco mirror_w] / $mirror_nf}]]
    set mirror_l [lay::size vco mirror_l]
    foreach {name value} [list tail $tail_w mirror $mirror_w] {
        if {$value < 1.0} {
            lay::fail "sizes: the $name finger of $value um is too narrow for its strap"
        }
    }
    set cell [lay::start hopcoil_vco_tail]

    # Split the tail into two halves
    set left_nf [expr {$tail_nf / 2}]
    set right_nf [expr {$tail_nf - $left_nf}]
    set left [lay::mos sky130_fd_pr__nfet_01v8 $tail_w $tail_l $left_nf 1 0]
    set right [lay::mos sky130_fd_pr__nfet_01v8 $tail_w $tail_l $right_nf 1 0]
    set mirror [lay::mos sky130_fd_pr__nfet_01v8 $mirror_w $mirror_l $mirror_nf 1 0]
    set pitch [dict get $left pitch]
    set mirror_pitch [dict get $mirror pitch]
    set gap 1.2

    # Place the three cells on one centre line
    set x_mirror 0.0
    set x_left [expr {-($mirror_nf * $mirror_pitch / 2.0 + $gap + $left_nf * $pitch / 2.0)}]
    set x_right [expr {$mirror_nf * $mirror_pitch / 2.0 + $gap + $right_nf * $pitch / 2.0}]
    set y_tail [expr {$tail_w / 4.0}]
    set left_x [lay::put $left tl $x_left 0.0]
    set mirror_x [lay::put $mirror m4 $x_mirror [expr {($mirror_w - $tail_w) / 2.0}]]
    set right_x [lay::put $right tr $x_right 0.0]

    # Sort the diffusions by net
    set drains {}
    set sources {}
    foreach x $left_x j [lseq_nf $left_nf] {
        if {($left_nf - $j) % 2 == 1} { lappend drains $x } else { lappend sources $x }
    }
    foreach x $right_x j [lseq_nf $right_nf] {
        if {$j % 2 == 1} { lappend drains $x } else { lappend sources $x }
    }
    set bias {}
    foreach x $mirror_x j [lseq_nf $mirror_nf] {
        if {$j % 2 == 0} { lappend sources $x } else { lappend bias $x }
    }

    # Join the tail drains on met2
    foreach x $drains {
        lay::contact via1 $x $y_tail
    }
    set x_first [lindex $left_x 0]
    set x_last [lindex $right_x end]
    lay::rect m2 [lindex $drains 0] [expr {$y_tail - 0.4}] [lindex $drains end] [expr {$y_tail + 0.4}]

    # Join every gate on one rail and tie the mirror's drain to it
    lassign [dict get $left top] t1 t2
    set y_mirror [expr {($mirror_w - $tail_w) / 2.0}]
    lassign [dict get $mirror top] m1 m2
    set rail_low [expr {max($t1, $m1 + $y_mirror) - 0.03}]
    set rail_high [expr {max($t2, $m2 + $y_mirror) + 0.03}]
    lay::rect m1 [expr {$x_first - 0.1}] $rail_low [expr {$x_last + 0.1}] $rail_high
    if {$m1 + $y_mirror - 0.03 > $rail_low + 1e-9} {
        foreach x [lrange $mirror_x 0 end-1] {
            lay::rect m1 [expr {$x + $mirror_pitch / 2 - 0.23}] [expr {$m1 + $y_mirror - 0.03}] [expr {$x + $mirror_pitch / 2 + 0.23}] $rail_high
        }
    }
    set mirror_top [expr {$y_mirror + $mirror_w / 2.0}]
    foreach x $bias {
        lay::rect m1 [expr {$x - $mirror_pitch / 2 + 0.23}] [expr {$mirror_top - 0.4}] [expr {$x + 0.115}] $rail_high
    }

    # Drop every source onto the tap below
    set y_tap [expr {-$tail_w / 2.0 - 0.9}]
    foreach x $sources {
        lay::rect m1 [expr {$x - 0.115}] [expr {$y_tap + 0.1}] [expr {$x + 0.115}] [expr {-$tail_w / 2.0 + 0.3}]
    }
    set tap_left [expr {$x_first - 0.6}]
    set tap_right [expr {$x_last + 0.6}]
    lay::rect psubdiff $tap_left [expr {$y_tap - 0.17}] $tap_right [expr {$y_tap + 0.17}]
    lay::rect psc [expr {$tap_left + 0.2}] [expr {$y_tap - 0.085}] [expr {$tap_right - 0.2}] [expr {$y_tap + 0.085}]
    lay::rect li [expr {$tap_left + 0.12}] [expr {$y_tap - 0.085}] [expr {$tap_right - 0.12}] [expr {$y_tap + 0.085}]
    lay::rect mcon [expr {$tap_left + 0.3}] [expr {$y_tap - 0.085}] [expr {$tap_right - 0.3}] [expr {$y_tap + 0.085}]
    lay::rect m1 [expr {$tap_left + 0.2}] [expr {$y_tap - 0.16}] [expr {$tap_right - 0.2}] [expr {$y_tap + 0.16}]

    # Rise on met3 to the pair's tail at the centre
    set x_up [lindex $drains [expr {[llength $drains] / 2}]]
    lay::contact via2 $x_up $y_tail 0.4 0.4
    set y_top [expr {$rail_high + 1.0}]
    lay::rect m3 [expr {$x_up - 0.25}] [expr {$y_tail - 0.2}] [expr {$x_up + 0.25}] $y_top

    return [dict create cell $cell \
        tail [list m3 [expr {$x_up - 0.25}] [expr {$y_top - 0.5}] [expr {$x_up + 0.25}] $y_top] \
        nbias [list m1 [expr {$x_first - 0.1}] $rail_low [expr {$x_last + 0.1}] $rail_high] \
        vss [list m1 [expr {$tap_left + 0.2}] [expr {$y_tap - 0.16}] [expr {$tap_right - 0.2}] [expr {$y_tap + 0.16}]]]
}

# List 0 to nf
proc blocks::lseq_nf {nf} {
    set found {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend found $j
    }
    return $found
}
