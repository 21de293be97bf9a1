# Cross-coupled pair layout

namespace eval blocks {}

# Draw the pair M1, M2 as one interdigitated row
#
# Each twin is a two-finger cell of the kit's generator that shares its
# middle diffusion as the drain. Twins overlap on their outer
# diffusions, which are sources on the tail, so the row reads as one
# device of many fingers, and they are ordered BAAB so that both devices
# share one centroid. A (M1) drains to outp and B (M2) to outn. The
# generator puts the gate contact of the first finger below and of the
# second on top, so a poly bridge joins the two gates of a twin on the
# side where its rail runs: A on top (gate outn), B below (gate outp).
# A dummy twin at each end has every terminal on the tail.
proc blocks::pair {} {
    set width [lay::size vco pair_w]
    set length [lay::size vco pair_l]
    set fingers [lay::count vco pair_nf]
    if {$fingers % 2 != 0} {
        lay::fail "sizes: vco(pair_nf) must be even to pair the fingers on shared drains, not $fingers"
    }
    set w [expr {$width / $fingers}]
    if {abs($w - [lay::grid $w]) > 1e-9} {
        lay::fail "sizes: the pair's finger width vco(pair_w)/vco(pair_nf) = $w um is off the 0.005 um grid"
    }
    if {$w < 2.4} {
        lay::fail "sizes: the pair's finger of [format %.3f $w] um is too narrow for its three straps"
    }
    set cell [lay::start hopcoil_vco_pair]
    set twin [lay::device sky130_fd_pr__nfet_01v8 w $w l $length nf 2 guard 0 full_metal 1]
    lassign [lay::extent $twin ndiffc] cx1 - cx2 -
    lassign [lay::extent $twin polycont] - py1 - py2
    set pitch [expr {($cx2 - $cx1 - 0.17) / 2.0}]
    set half [expr {$w / 2.0}]
    set pad_top [list [expr {$py2 - 0.17}] $py2]
    set pad_bottom [list $py1 [expr {$py1 + 0.17}]]

    # Order the twins, with a dummy at each end
    set devices D
    for {set p 0} {$p < $fingers} {incr p} {
        lappend devices [expr {($p % 4) in {0 3} ? "B" : "A"}]
    }
    lappend devices D
    set count [llength $devices]
    for {set t 0} {$t < $count} {incr t} {
        lay::place $twin t$t [expr {2 * $t * $pitch}] 0
    }
    set x_left [expr {-$pitch}]
    set x_right [expr {(2 * ($count - 1) + 1) * $pitch}]

    # Bridge the two gates of each twin on its rail's side
    lassign $pad_top t1 t2
    lassign $pad_bottom b1 b2
    for {set t 0} {$t < $count} {incr t} {
        set x [expr {2 * $t * $pitch}]
        if {[lindex $devices $t] eq "B"} {
            lay::rect poly [expr {$x - $pitch / 2 - 0.165}] [expr {$b1 - 0.08}] [expr {$x + $pitch / 2 + 0.075}] [expr {$b2 + 0.08}]
        } else {
            lay::rect poly [expr {$x - $pitch / 2 - 0.075}] [expr {$t1 - 0.08}] [expr {$x + $pitch / 2 + 0.165}] [expr {$t2 + 0.08}]
        }
    }

    # Run the gate rails outside the pads
    #
    # A pad that joins no rail is widened to the least met1 area.
    set rail_top [list [expr {$t2 + 0.17}] [expr {$t2 + 0.40}]]
    set rail_bottom [list [expr {$b1 - 0.40}] [expr {$b1 - 0.17}]]
    set x_jump_left [expr {$x_left - 0.8}]
    set x_jump_right [expr {$x_right + 0.8}]
    lay::rect m1 [expr {$x_left - 0.2}] [lindex $rail_top 0] [expr {$x_jump_right + 0.13}] [lindex $rail_top 1]
    lay::rect m1 [expr {$x_jump_left - 0.13}] [lindex $rail_bottom 0] [expr {$x_right + 0.2}] [lindex $rail_bottom 1]
    for {set t 1} {$t < $count - 1} {incr t} {
        set x [expr {2 * $t * $pitch}]
        if {[lindex $devices $t] eq "A"} {
            lay::rect m1 [expr {$x + $pitch / 2 - 0.145}] [expr {$t1 - 0.03}] [expr {$x + $pitch / 2 + 0.145}] [lindex $rail_top 0]
            lay::rect m1 [expr {$x - $pitch / 2 - 0.19}] [expr {$b1 - 0.03}] [expr {$x - $pitch / 2 + 0.19}] [expr {$b2 + 0.03}]
        } else {
            lay::rect m1 [expr {$x - $pitch / 2 - 0.145}] [lindex $rail_bottom 1] [expr {$x - $pitch / 2 + 0.145}] [expr {$b2 + 0.03}]
            lay::rect m1 [expr {$x + $pitch / 2 - 0.19}] [expr {$t1 - 0.03}] [expr {$x + $pitch / 2 + 0.19}] [expr {$t2 + 0.03}]
        }
    }

    # Tie the dummies' gates to their middle diffusion
    foreach t [list 0 [expr {$count - 1}]] {
        set x [expr {2 * $t * $pitch}]
        lay::rect m1 [expr {$x - 0.115}] [expr {$half - 0.3}] [expr {$x + $pitch / 2 + 0.145}] [expr {$t2 + 0.03}]
        lay::rect m1 [expr {$x - $pitch / 2 - 0.19}] [expr {$b1 - 0.03}] [expr {$x - $pitch / 2 + 0.19}] [expr {$b2 + 0.03}]
    }

    # Join each diffusion to its strap on met2
    set strap 0.6
    set y_outp [lay::grid [expr {$w / 3.0}]]
    set y_outn [expr {-$y_outp}]
    for {set j 0} {$j < 2 * $count + 1} {incr j} {
        set x [expr {($j - 1) * $pitch}]
        set t [expr {$j / 2}]
        if {$j % 2 == 1 && [lindex $devices $t] eq "A"} {
            lay::contact via1 $x $y_outp
        } elseif {$j % 2 == 1 && [lindex $devices $t] eq "B"} {
            lay::contact via1 $x $y_outn
        } elseif {[lindex $devices $t] ne "D" || $j % 2 == 0} {
            lay::contact via1 $x 0.0
        }
    }
    set x_term_left [expr {$x_jump_left - 0.6}]
    set x_term_right [expr {$x_jump_right + 0.6}]
    lay::rect m2 [expr {$x_term_left - 2.0}] [expr {$y_outp - $strap / 2}] [expr {$x_right - $pitch}] [expr {$y_outp + $strap / 2}]
    lay::rect m2 $x_left [expr {-$strap / 2}] $x_right [expr {$strap / 2}]
    lay::rect m2 [expr {$x_left + $pitch}] [expr {$y_outn - $strap / 2}] [expr {$x_term_right + 2.0}] [expr {$y_outn + $strap / 2}]

    # Cross each gate rail to the other device's drain strap
    lay::rect m1 [expr {$x_jump_left - 0.13}] [lindex $rail_bottom 0] [expr {$x_jump_left + 0.13}] $y_outp
    lay::contact via1 $x_jump_left $y_outp
    lay::rect m1 [expr {$x_jump_right - 0.13}] $y_outn [expr {$x_jump_right + 0.13}] [lindex $rail_top 1]
    lay::contact via1 $x_jump_right $y_outn

    # Bring the tank terminals up to met4
    set terminals {}
    foreach {name x} [list outp [expr {$x_term_left - 1.0}] outn [expr {$x_term_right + 1.0}]] {
        lay::rect m2 [expr {$x - 1.0}] [expr {-$half}] [expr {$x + 1.0}] $half
        lay::contact via2 $x 0.0 1.6 [expr {2 * $half - 0.2}]
        lay::contact via3 $x 0.0 1.6 [expr {2 * $half - 0.3}]
        dict set terminals $name [list m4 [expr {$x - 0.85}] [expr {-$half + 0.15}] [expr {$x + 0.85}] [expr {$half - 0.15}]]
    }

    # Drop the tail to met3 at the centre
    set x_mid [expr {($count - 1) * $pitch}]
    lay::contact via2 $x_mid 0.0 0.4 0.28
    set y_low [expr {[lindex $rail_bottom 0] - 1.0}]
    lay::rect m3 [expr {$x_mid - 0.25}] $y_low [expr {$x_mid + 0.25}] 0.2

    # Draw substrate taps above and below
    set taps {}
    foreach y [list [expr {[lindex $rail_top 1] + 0.6}] [expr {[lindex $rail_bottom 0] - 0.94}]] {
        lay::rect psubdiff $x_term_left $y [expr {$x_term_right}] [expr {$y + 0.34}]
        lay::rect psc [expr {$x_term_left + 0.2}] [expr {$y + 0.085}] [expr {$x_term_right - 0.2}] [expr {$y + 0.255}]
        lay::rect li [expr {$x_term_left + 0.12}] [expr {$y + 0.085}] [expr {$x_term_right - 0.12}] [expr {$y + 0.255}]
        lappend taps [list li [expr {$x_term_left + 0.12}] [expr {$y + 0.085}] [expr {$x_term_right - 0.12}] [expr {$y + 0.255}]]
    }

    return [dict create cell $cell \
        outp [dict get $terminals outp] outn [dict get $terminals outn] \
        tail [list m3 [expr {$x_mid - 0.25}] $y_low [expr {$x_mid + 0.25}] [expr {$y_low + 0.5}]] \
        taps $taps]
}
