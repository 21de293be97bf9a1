# Band bank layout

namespace eval blocks {}

# Draw the 4-bit bank about the axis x = 0
#
# Bit k has 2^k MIM units on each side, stacked in a column under that
# side's tank trunk on met4, outp on the left and outn on the right. The
# generator puts each array's bottom-plate contact on the side that
# faces the axis. Between the columns the switch of each bit floats
# between the two bottom plates (bp on the left, bn on the right). The
# plate resistor of bp hangs from the bp strap on the left, that of bn
# rises from the bn strap on the right, and the gate resistor hangs from
# the gate rail on the left. Bit 3 sits lowest, nearest the tank leads. Buses for vb
# and band[3:0] run up on met4 between the columns, fed by met3 lines.
proc blocks::bank {} {
    set unit_w [lay::size vco bank_cap_w]
    set unit_l [lay::size vco bank_cap_l]
    set switch_w [lay::size vco bank_sw_w]
    set switch_l [lay::size vco bank_sw_l]
    set bias_w [lay::size vco bank_bias_w]
    set bias_l [lay::size vco bank_bias_l]
    set gate_w [lay::size vco bank_gate_w]
    if {[lay::count vco bank_sw_nf] != 1} {
        lay::fail "sizes: the bank is drawn for one switch finger per unit, not vco(bank_sw_nf) = [lay::count vco bank_sw_nf]"
    }
    foreach {key value} [list bank_bias_w $bias_w bank_gate_w $gate_w] {
        if {abs($value - 0.35) > 1e-9} {
            lay::fail "sizes: vco($key) = $value um, but the bank draws res_xhigh_po 0.35 um wide only"
        }
    }
    set cell [lay::start hopcoil_vco_bank]

    # Measure the devices
    set switch [lay::mos sky130_fd_pr__nfet_01v8 $switch_w $switch_l 1 1 0]
    set pitch [dict get $switch pitch]
    lassign [dict get $switch top] pad1 pad2
    set bias [lay::device sky130_fd_pr__res_xhigh_po_0p35 w $bias_w l $bias_l guard 0]
    lassign [lay::extent $bias m1] - - - bias_half
    set edge [lay::edge]
    set x_vb_left -5.4
    set bus_x [dict create vb 4.6 band\[0\] 5.5 band\[1\] 6.4 band\[2\] 7.3 band\[3\] 8.2]
    set quarter [expr {$switch_w / 4.0}]

    set y 0.0
    set taps {}
    set trunks {}
    set buses {}
    foreach k {3 2 1 0} {
        set units [expr {1 << $k}]
        set array [lay::device sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l nx 1 ny $units]
        lassign [lay::extent $array m3] ax1 ay1 - ay2
        lassign [lay::extent $array mimcc] tx1 - tx2 -
        lassign [lay::extent $array via3] vx1 vy1 vx2 vy2
        set gate [lay::device sky130_fd_pr__res_xhigh_po_0p35 w $gate_w l [lay::size vco bank_gate_l$k] guard 0]
        lassign [lay::extent $gate m1] - - - gate_half

        # Size the slot for the array, the switch and the resistors
        set top [expr {$pad2 + 0.6}]
        set bottom [expr {max($switch_w / 2.0 + 1.2, 2.0 * $gate_half - $pad2 + 1.6, 2.0 * $bias_half - $quarter + 1.6)}]
        lassign [lay::extent $array m4] - my1 - my2
        set half_array [expr {($my2 - $my1) / 2.0 + 0.3}]
        set low [expr {max($bottom, $half_array)}]
        set high [expr {max($top, $half_array)}]
        set yc [expr {$y + $low}]

        # Place the two columns of units
        set x_cell [expr {-$edge - $ax1}]
        set y_cell [expr {$yc - ($ay1 + $ay2) / 2.0}]
        lay::place $array cp$k $x_cell $y_cell
        lay::place $array cn$k [expr {-$x_cell}] $y_cell h
        set contact_low [expr {$y_cell + $vy1}]
        set contact_high [expr {$y_cell + $vy2}]
        set x_jog [expr {$x_cell + ($vx1 + $vx2) / 2.0 - 0.1}]

        # Place the switch fingers, which share their diffusions
        set x0 [expr {-($units - 1) * $pitch / 2.0}]
        for {set f 0} {$f < $units} {incr f} {
            lay::put $switch s${k}_$f [expr {$x0 + $f * $pitch}] $yc
        }
        set diffusions {}
        for {set j 0} {$j <= $units} {incr j} {
            lappend diffusions [expr {$x0 + ($j - 0.5) * $pitch}]
        }
        for {set f 1} {$f < $units} {incr f} {
            set xa [expr {$x0 + ($f - 1) * $pitch}]
            lay::rect poly $xa [expr {$yc + $pad1 - 0.08}] [expr {$xa + $pitch}] [expr {$yc + $pad2 + 0.08}]
            lay::rect li $xa [expr {$yc + $pad1}] [expr {$xa + $pitch}] [expr {$yc + $pad2}]
        }

        # Join the diffusions to the plate straps
        set y_bp [expr {$yc + $quarter}]
        set y_bn [expr {$yc - $quarter}]
        set j 0
        foreach x $diffusions {
            lay::contact via1 $x [expr {$j % 2 == 0 ? $y_bp : $y_bn}]
            incr j
        }
        set x_sw_left [expr {[lindex $diffusions 0] - 0.3}]
        set x_sw_right [expr {[lindex $diffusions end] + 0.3}]
        set x_gate [expr {$x_sw_left - 0.9}]
        set x_rp [expr {$x_gate - 2.4}]
        set x_rn [expr {$x_sw_right + 0.9}]
        lay::rect m2 $x_jog [expr {$y_bp - 0.25}] [lindex $diffusions end] [expr {$y_bp + 0.25}]
        lay::rect m2 [lindex $diffusions 0] [expr {$y_bn - 0.25}] [expr {-$x_jog}] [expr {$y_bn + 0.25}]

        # Jog each strap on met3 to its bottom plate
        foreach {x ys} [list $x_jog $y_bp [expr {-$x_jog}] $y_bn] {
            lay::contact via2 $x $ys 0.4 0.4
            set y_plate [expr {min(max($ys, $contact_low + 0.4), $contact_high - 0.4)}]
            lay::rect m3 [expr {$x - 0.3}] [expr {min($ys, $y_plate) - 0.25}] [expr {$x + 0.3}] [expr {max($ys, $y_plate) + 0.25}]
        }

        # Hang the gate resistor from the gate rail
        set rail_low [expr {$yc + $pad1 - 0.03}]
        set rail_high [expr {$yc + $pad2 + 0.03}]
        lay::rect m1 [expr {$x_gate - 0.125}] $rail_low [expr {$x0 + ($units - 1) * $pitch + 0.145}] $rail_high
        set y_gate [expr {$rail_high - $gate_half}]
        lay::place $gate rg$k $x_gate $y_gate
        set y_band [expr {$y_gate - $gate_half + 0.21}]
        lay::stack m1 m3 $x_gate $y_band
        set x_bus [dict get $bus_x band\[$k\]]
        lay::rect m3 [expr {$x_gate - 0.2}] [expr {$y_band - 0.25}] [expr {$x_bus + 0.25}] [expr {$y_band + 0.25}]
        lay::contact via3 $x_bus $y_band
        dict set buses band\[$k\] $y_band

        # Hang the bp resistor and raise the bn resistor
        set y_rp [expr {$y_bp - $bias_half + 0.21}]
        lay::place $bias rp$k $x_rp $y_rp
        lay::contact via1 $x_rp $y_bp
        set y_vb [expr {$y_rp - $bias_half + 0.21}]
        lay::stack m1 m3 $x_rp $y_vb
        lay::rect m3 [expr {$x_vb_left - 0.25}] [expr {$y_vb - 0.25}] [expr {$x_rp + 0.2}] [expr {$y_vb + 0.25}]
        lay::contact via3 $x_vb_left $y_vb
        set y_rn [expr {$y_bn + $bias_half - 0.21}]
        lay::place $bias rn$k $x_rn $y_rn
        lay::contact via1 $x_rn $y_bn
        set y_vb [expr {$y_rn + $bias_half - 0.21}]
        lay::stack m1 m3 $x_rn $y_vb
        set x_bus [dict get $bus_x vb]
        lay::rect m3 [expr {$x_rn - 0.2}] [expr {$y_vb - 0.25}] [expr {$x_bus + 0.25}] [expr {$y_vb + 0.25}]
        lay::contact via3 $x_bus $y_vb
        dict lappend buses vb $y_vb
        dict lappend buses vb_left $y_vb

        # Draw a substrate tap under the switch, tied to the right
        set y_tap [expr {$yc - $switch_w / 2.0 - 0.75}]
        lay::rect psubdiff $x_sw_left [expr {$y_tap - 0.17}] $x_sw_right [expr {$y_tap + 0.17}]
        lay::rect psc [expr {$x_sw_left + 0.13}] [expr {$y_tap - 0.085}] [expr {$x_sw_right - 0.13}] [expr {$y_tap + 0.085}]
        lay::rect li [expr {$x_sw_left + 0.05}] [expr {$y_tap - 0.085}] [expr {$edge + 0.3}] [expr {$y_tap + 0.085}]
        lappend taps [list li $edge [expr {$y_tap - 0.085}] [expr {$edge + 0.3}] [expr {$y_tap + 0.085}]]

        lappend trunks [list [expr {$x_cell + $tx1 - 0.005}] [expr {$x_cell + $tx2 + 0.005}]]
        set y [expr {$yc + $high}]
    }

    # Run the buses on met4
    set pins {}
    dict for {name x} $bus_x {
        set top [expr {$name eq "vb" ? [tcl::mathfunc::max {*}[dict get $buses vb]] : [dict get $buses $name]}]
        lay::rect m4 [expr {$x - 0.25}] -0.5 [expr {$x + 0.25}] [expr {$top + 0.25}]
        dict set pins $name [list m4 [expr {$x - 0.25}] -0.5 [expr {$x + 0.25}] 0.0]
    }
    lay::rect m4 [expr {$x_vb_left - 0.25}] -0.5 [expr {$x_vb_left + 0.25}] [expr {[tcl::mathfunc::max {*}[dict get $buses vb_left]] + 0.25}]
    lay::rect m4 [expr {$x_vb_left - 0.25}] -0.5 [expr {[dict get $bus_x vb] + 0.25}] 0.0

    lassign [lindex $trunks 0] t1 t2
    return [dict merge [dict create cell $cell height $y trunk [list $t1 $t2] taps $taps] $pins]
}
