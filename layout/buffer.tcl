# Clock buffer layout

namespace eval blocks {}

# Draw the clock buffer: coupling MIM, feedback resistor, two inverters
#
# The resistor stands at the left edge, bmid at its bottom end and bin
# at its top end. The nfets sit on the vss tap rail along the bottom and
# the pfets above them in one n-well. The well's n-tap ring is open on
# its left side, so that no ring or rail closes a loop that the spirals'
# return flux could drive. Gates and drains cross the ring on met2. The
# MIM sits at the top with its bottom-plate contact over the resistor.
proc blocks::buffer {} {
    set cap_w [blocks::buffer_size buf_cap_w 2.0 30.0]
    set cap_l [blocks::buffer_size buf_cap_l 2.0 30.0]
    set feedback_w [lay::size vco buf_fb_w]
    set feedback_l [blocks::buffer_size buf_fb_l 0.5]
    set length [blocks::buffer_size buf_l 0.15]
    foreach key {buf1_wp buf1_wn buf2_wp buf2_wn} {
        set width($key) [blocks::buffer_size $key 0.42]
    }
    set resistor_type [blocks::buffer_resistor $feedback_w]
    set cell [lay::start hopcoil_vco_buffer]
    set tap 0.41

    # Measure the devices
    set pfets [list [lay::mos sky130_fd_pr__pfet_01v8 $width(buf1_wp) $length 1 0 1] \
        [lay::mos sky130_fd_pr__pfet_01v8 $width(buf2_wp) $length 1 0 1]]
    set nfets [list [lay::mos sky130_fd_pr__nfet_01v8 $width(buf1_wn) $length 1 1 0] \
        [lay::mos sky130_fd_pr__nfet_01v8 $width(buf2_wn) $length 1 1 0]]
    set resistor [lay::device $resistor_type w $feedback_w l $feedback_l guard 0]
    lassign [lay::extent $resistor xpolycontact] rx1 ry1 rx2 ry2
    set res_half [expr {($rx2 - $rx1) / 2.0}]
    lassign [lay::extent $resistor xpolyres] - by1 - by2
    set cap [lay::device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l nx 1 ny 1]
    lassign [lay::extent $cap m3] cx1 cy1 cx2 cy2
    lassign [lay::extent $cap mimcap] - - kx2 -
    lassign [lay::extent $cap mimcc] tx1 ty1 tx2 ty2
    set half_widths {}
    foreach mos [concat $pfets $nfets] layer {pdiff pdiff ndiff ndiff} {
        lassign [lay::extent [dict get $mos cell] $layer] dx1 - dx2 -
        lappend half_widths [expr {($dx2 - $dx1) / 2.0}]
    }

    # Set the columns from left to right
    #
    # Each drain jogs 0.48 um right on met1 to its via, so that its met2
    # column clears the gate column, which runs over the gate pads. The
    # first drain's via keeps met1 spacing to the second source strap.
    set jog 0.48
    set x_res [expr {0.6 + $res_half}]
    set x_ring_left [lay::grid [expr {$x_res + $res_half + 0.8}]]
    set pitch1 [dict get [lindex $pfets 0] pitch]
    set pitch2 [dict get [lindex $pfets 1] pitch]
    set x_first [lay::grid [expr {$x_ring_left + $tap + 0.3 + max([lindex $half_widths 0], [lindex $half_widths 2])}]]
    set x_drain1 [expr {$x_first + $pitch1 / 2.0 + $jog}]
    set x_second [lay::grid [expr {$x_drain1 + 0.18 + 0.15 + 0.115 + $pitch2 / 2.0}]]
    set x_drain2 [expr {$x_second + $pitch2 / 2.0 + $jog}]
    set x_ring_right [lay::grid [expr {max($x_drain2 + 0.18 + 0.15, $x_second + max([lindex $half_widths 1], [lindex $half_widths 3]) + 0.3)}]]
    set x_well_right [expr {$x_ring_right + $tap + 0.18}]
    set x_cap [expr {$x_res - $res_half + $cx2}]
    set x_right [expr {max($x_well_right, $x_cap - $cx1)}]

    # Stack the rows from the bottom
    #
    # The nfets' diffusions start on one line above the rail, and the
    # pfets' gate pads lie on one line above the ring's bottom side. Each
    # ring side is rounded up to the grid.
    set rail 0.535
    set y_ndiff [expr {$rail + 0.3}]
    set nfet_rows {}
    set y_ring_bottom 0.0
    foreach mos $nfets {
        set w [dict get $mos w]
        set y_centre [expr {$y_ndiff + $w / 2.0}]
        lassign [dict get $mos top] p1 p2
        set y_pad [expr {$y_centre + ($p1 + $p2) / 2.0}]
        lappend nfet_rows [list $y_centre $y_pad]
        set y_ring_bottom [expr {max($y_ring_bottom, $y_pad + 0.3, $y_centre + $w / 2.0 + 0.52)}]
    }
    set y_ring_bottom [lay::grid [expr {$y_ring_bottom + 0.0025}]]
    set y_ppad [expr {$y_ring_bottom + $tap + 0.3}]
    set pfet_centres {}
    set y_ring_top 0.0
    foreach mos $pfets {
        set w [dict get $mos w]
        lassign [dict get $mos bottom] p1 p2
        set y_centre [expr {$y_ppad - ($p1 + $p2) / 2.0}]
        lappend pfet_centres $y_centre
        set y_ring_top [expr {max($y_ring_top, $y_centre + $w / 2.0 + 0.3)}]
    }
    set y_ring_top [lay::grid [expr {$y_ring_top + 0.0025}]]
    set y_well_top [expr {$y_ring_top + $tap + 0.18}]
    set y_mid [expr {$y_ring_bottom + $tap / 2.0}]

    # Stand the resistor above the rail, its top end past the well
    set y_resistor [expr {$rail + 0.2 - $ry1}]
    set y_bin [expr {$y_resistor + ($by2 + $ry2) / 2.0}]
    set short [expr {$y_well_top + 0.3 - $y_resistor - $by2}]
    if {$short > 0} {
        lay::fail "sizes: vco(buf_fb_l) = $feedback_l um is too short for the buffer's straight resistor to reach past its n-well, which needs at least [format %.2f [expr {ceil(($feedback_l + $short) * 100.0) / 100.0}]] um"
    }
    set y_top [expr {max($y_resistor + $ry2 + 0.2, $y_well_top + 0.5 + $cy2 - $cy1)}]
    lay::place $resistor r30 $x_res $y_resistor

    # Place the inverters
    set x_gates [list $x_first $x_second]
    set x_drains [list $x_drain1 $x_drain2]
    set y_bmid [expr {min([lindex $nfet_rows 0 0], $y_resistor + $by1 - 0.3)}]
    foreach k {0 1} pfet_name {m30 m32} nfet_name {m31 m33} {
        set x [lindex $x_gates $k]
        set x_drain [lindex $x_drains $k]
        set pitch [dict get [lindex $pfets $k] pitch]
        lassign [lindex $nfet_rows $k] y_nfet y_npad
        set y_pfet [lindex $pfet_centres $k]
        lay::put [lindex $pfets $k] $pfet_name $x $y_pfet
        lay::put [lindex $nfets $k] $nfet_name $x $y_nfet

        # Drop the nfet source onto the rail and raise the pfet source into the ring
        set x_source [expr {$x - $pitch / 2.0}]
        lay::rect m1 [expr {$x_source - 0.115}] [expr {$rail - 0.2}] [expr {$x_source + 0.115}] $y_nfet
        lay::rect m1 [expr {$x_source - 0.115}] $y_pfet [expr {$x_source + 0.115}] [expr {$y_ring_top + $tap / 2.0}]

        # Join the drains on met2
        set y_ndrain [expr {$k == 0 ? $y_bmid : $y_nfet}]
        foreach y [list $y_ndrain $y_pfet] {
            lay::rect m1 [expr {$x + $pitch / 2.0}] [expr {$y - 0.13}] $x_drain [expr {$y + 0.13}]
            lay::contact via1 $x_drain $y
        }
        lay::rect m2 [expr {$x_drain - 0.13}] $y_ndrain [expr {$x_drain + 0.13}] $y_pfet

        # Join the gates on met2
        lay::contact via1 $x $y_npad
        lay::contact via1 $x $y_ppad
        set y_gate_top [expr {$k == 0 ? $y_bin : $y_ppad}]
        lay::rect m2 [expr {$x - 0.13}] $y_npad [expr {$x + 0.13}] $y_gate_top
    }

    # Tie the vss rail to a substrate tap
    lay::rect m1 0.0 0.0 $x_right $rail
    blocks::buffer_tap p [expr {$x_res + $res_half + 0.5}] 0.125 [expr {$x_right - 0.125}] $rail

    # Draw the n-well and its ring, open on the left side
    set gap 0.6
    set y_gap [expr {($y_ring_bottom + $y_ring_top + $tap) / 2.0}]
    lay::rect nwell [expr {$x_ring_left - 0.18}] [expr {$y_ring_bottom - 0.18}] $x_well_right $y_well_top
    blocks::buffer_tap n $x_ring_left $y_ring_bottom [expr {$x_ring_right + $tap}] [expr {$y_ring_bottom + $tap}]
    blocks::buffer_tap n $x_ring_left $y_ring_top [expr {$x_ring_right + $tap}] [expr {$y_ring_top + $tap}]
    blocks::buffer_tap n $x_ring_right $y_ring_bottom [expr {$x_ring_right + $tap}] [expr {$y_ring_top + $tap}]
    blocks::buffer_tap n $x_ring_left $y_ring_bottom [expr {$x_ring_left + $tap}] [expr {$y_gap - $gap / 2.0}]
    blocks::buffer_tap n $x_ring_left [expr {$y_gap + $gap / 2.0}] [expr {$x_ring_left + $tap}] [expr {$y_ring_top + $tap}]
    lay::rect m1 $x_ring_right $y_ring_top $x_right [expr {$y_ring_top + $tap}]

    # Join bmid from the first drains to the second gate and the resistor
    lay::rect m2 [expr {$x_drain1 - 0.13}] [expr {$y_mid - 0.13}] [expr {$x_second + 0.13}] [expr {$y_mid + 0.13}]
    lay::contact via1 $x_res $y_bmid
    lay::rect m2 $x_res [expr {$y_bmid - 0.13}] $x_drain1 [expr {$y_bmid + 0.13}]

    # Run clk out to the right edge
    lay::rect m2 [expr {$x_drain2 - 0.13}] [expr {$y_mid - 0.2}] $x_right [expr {$y_mid + 0.2}]

    # Place the MIM mirrored, its bottom-plate contact to the left
    set y_cap [expr {$y_top - $cy2}]
    lay::place $cap c30 $x_cap $y_cap h
    set x_plate [expr {$x_cap - ($cx2 + $kx2) / 2.0}]

    # Join bin from the resistor's top end to the first gate and the MIM
    lay::contact via1 $x_res $y_bin
    lay::rect m2 [expr {min($x_res, $x_plate)}] [expr {$y_bin - 0.13}] $x_first [expr {$y_bin + 0.13}]
    lay::contact via2 $x_plate $y_bin

    # Reach the top plate from the top edge
    set plate [list [expr {$x_cap - $tx2}] [expr {$y_cap + $ty1}] [expr {$x_cap - $tx1}] $y_top]
    lay::rect m4 {*}$plate

    return [dict create cell $cell \
        outp [list m4 {*}$plate] \
        vdd_buf [list m1 $x_ring_right $y_ring_top $x_right [expr {$y_ring_top + $tap}]] \
        vss [list m1 0.0 0.0 $x_right $rail] \
        clk [list m2 [expr {$x_drain2 - 0.13}] [expr {$y_mid - 0.2}] $x_right [expr {$y_mid + 0.2}]]]
}

# Fetch a buffer size that the kit's generators can draw
proc blocks::buffer_size {key least {most ""}} {
    set value [lay::size vco $key]
    if {$value < $least} {
        lay::fail "sizes: vco($key) = $value um is under the least $least um that the kit's generator draws"
    }
    if {$most ne "" && $value > $most} {
        lay::fail "sizes: vco($key) = $value um is over the most $most um that the kit's generator draws"
    }
    if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
        lay::fail "sizes: vco($key) = $value um is off the 0.01 um grid, which the kit's generators round to"
    }
    return $value
}

# Name the kit's res_xhigh_po generator for a width
proc blocks::buffer_resistor {width} {
    foreach {name drawn} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        if {abs($width - $drawn) < 1e-9} {
            return sky130_fd_pr__res_xhigh_po_$name
        }
    }
    lay::fail "sizes: vco(buf_fb_w) = $width um is not a width of the kit's res_xhigh_po (0.35, 0.69, 1.41, 2.85 or 5.73 um)"
}

# Draw a tap strip with its contacts up to met1
#
# Kind p draws a substrate tap, kind n a well tap. The contact row runs
# along the strip 0.12 um inside its diffusion. Its li runs 0.08 um past
# the row's ends, because Magic's DRC wants that overlap at the ends.
proc blocks::buffer_tap {kind x1 y1 x2 y2} {
    lay::rect ${kind}subdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set row [list [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]]
        set strip [list [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set row [list [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]]
        set strip [list [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]]
    }
    lay::rect ${kind}sc {*}$row
    lay::rect mcon {*}$row
    lay::rect li {*}$strip
    lay::rect m1 $x1 $y1 $x2 $y2
}
