# Fixed capacitor layout

namespace eval blocks {}

# Draw the fixed MIM pair C40 and C41 across the tank
#
# Each MIM sits under its top plate's trunk, C40 on the left with its
# top plate on outp and C41 on the right with its top plate on outn.
# Each bottom plate crosses on met3 to the other side's trunk.
#
# The trunk's inner edge is set by the bank's top-plate contacts. The
# kit's MIM carries its bottom-plate via3 strip 1.44 um right of its
# top-plate contacts, so each MIM is aligned on those contacts; a MIM
# aligned on its met3 edge instead puts a small MIM's strip under the
# trunk and shorts the tank.
proc blocks::fixcap {} {
    set w [lay::size vco fix_cap_w]
    set l [lay::size vco fix_cap_l]
    set cell [lay::start hopcoil_vco_fixcap]
    set edge [lay::edge]

    # Find the trunk's inner edge as the bank draws it
    set unit [lay::size vco bank_cap_w]
    set bank [lay::device sky130_fd_pr__cap_mim_m3_1 w $unit l [lay::size vco bank_cap_l] nx 1 ny 1]
    lassign [lay::extent $bank m3] bx1 - - -
    lassign [lay::extent $bank mimcc] - - bx2 -
    set inner [expr {-$edge - $bx1 + $bx2}]

    set mim [lay::device sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    lassign [lay::extent $mim m3] ax1 ay1 ax2 ay2
    lassign [lay::extent $mim mimcc] tx1 - tx2 -
    set height [expr {$ay2 - $ay1}]

    # Align the top-plate contacts on the trunk's inner edge
    set x_cell [expr {$inner - $tx2}]
    if {$x_cell + $tx1 < -$edge + 0.065} {
        lay::fail "fixcap: a fixed MIM of $w um is wider than the trunk over the bank's $unit um units"
    }

    # Stack the two MIMs so each bottom plate can cross
    set y_left [expr {-$ay1}]
    set y_right [expr {$height + 1.0 - $ay1}]
    lay::place $mim c40 $x_cell $y_left
    lay::place $mim c41 [expr {-$x_cell}] $y_right h
    set trunk [list [expr {$x_cell + $tx1 - 0.005}] [expr {$x_cell + $tx2 + 0.005}]]

    # Cross each bottom plate to the other trunk
    set outer [expr {$edge - 1.6}]
    set pins {}
    foreach {side x_from y_mid x_to} [list outn [expr {$x_cell + $ax2}] [expr {$height / 2.0}] $outer \
                                          outp [expr {-$x_cell - $ax2}] [expr {$height * 1.5 + 1.0}] [expr {-$outer}]] {
        lay::rect m3 [expr {min($x_from, $x_to) - 0.2}] [expr {$y_mid - 0.3}] [expr {max($x_from, $x_to) + 0.2}] [expr {$y_mid + 0.3}]
        lay::contact via3 $x_to $y_mid 0.4 0.4
        lay::rect m4 [expr {$x_to - 0.3}] [expr {$y_mid - 0.3}] [expr {$x_to + 0.3}] [expr {$y_mid + 0.3}]
        dict set pins $side [list m4 [expr {$x_to - 0.3}] [expr {$y_mid - 0.3}] [expr {$x_to + 0.3}] [expr {$y_mid + 0.3}]]
    }
    return [dict merge [dict create cell $cell height [expr {2.0 * $height + 1.0}] trunk $trunk] $pins]
}
