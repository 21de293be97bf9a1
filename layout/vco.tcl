# VCO top cell generator

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hopcoil
source [file join $root layout lib.tcl]
foreach block {pair tail varactor bank fixcap clamp bias buffer} {
    source [file join $root layout $block.tcl]
}

namespace eval top {
    variable blocks {}
}

# Place a block with its origin at a point and keep its pins there
proc top::put {name x y {orient 0}} {
    variable blocks
    set drawn [dict get $blocks $name]
    set cell [dict get $drawn cell]
    lassign [lay::bbox $cell] x1 y1 x2 y2
    lay::place $cell x$name $x $y $orient
    set moved [dict create cell $cell]
    dict for {key value} $drawn {
        if {$key eq "cell" || [llength $value] == 0} {
            continue
        }
        if {[lindex $value 0] in {li m1 m2 m3 m4 m5}} {
            dict set moved $key [lay::moved $value $x $y $orient]
        } elseif {[llength [lindex $value 0]] == 5} {
            dict set moved $key [lmap shape $value {lay::moved $shape $x $y $orient}]
        } else {
            dict set moved $key $value
        }
    }
    if {$orient eq "h"} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    dict set moved box [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    return $moved
}

proc top::draw {} {
    variable blocks
    foreach key {L1 L2 w inner_y} {
        set spiral($key) [lay::size spiral $key]
    }
    set gap [lay::size vco gap_um]
    set axis [expr {$spiral(L1) + $gap / 2.0}]
    set w $spiral(w)
    set y_lead $spiral(inner_y)
    set edge [lay::edge]
    set ring [expr {$gap / 2.0 - 8.0}]
    set pins {}

    # Draw every block in its own cell
    foreach name {pair tail varactor bank fixcap clamp bias buffer} {
        dict set blocks $name [blocks::$name]
    }
    set cell [lay::start hopcoil_vco]

    # Place the two spirals as mirror images about the axis
    lay::place hopcoil_spiral xl1 0 0
    lay::place hopcoil_spiral xl2 [expr {2.0 * $axis}] 0 h

    # Place the pair on the leads and stack the tank blocks above it
    set pair [dict get $blocks pair]
    set pair_mid [expr {([lindex [dict get $pair outp] 1] + [lindex [dict get $pair outn] 3]) / 2.0}]
    set placed(pair) [put pair [expr {$axis - $pair_mid}] $y_lead]
    set top [lindex [dict get $placed(pair) box] 3]
    foreach name {varactor bank fixcap clamp} {
        lassign [lay::bbox [dict get $blocks $name cell]] - y1 - -
        set placed($name) [put $name $axis [expr {$top + 0.6 - $y1}]]
        set top [lindex [dict get $placed($name) box] 3]
    }

    # Hang the tail below the pair
    set bottom [lindex [dict get $placed(pair) box] 1]
    lassign [lay::bbox [dict get $blocks tail cell]] - - - y2
    set placed(tail) [put tail $axis [expr {$bottom - 0.6 - $y2}]]

    # Set the bias and the buffer on the floor of the strip
    set floor 2.2
    lassign [lay::bbox [dict get $blocks bias cell]] - y1 - -
    set placed(bias) [put bias $axis [expr {$floor - $y1}] h]
    lassign [lay::bbox [dict get $blocks buffer cell]] x1 y1 x2 -
    set placed(buffer) [put buffer [expr {$axis - $edge - $x1}] [expr {$floor - $y1}]]

    # Run each lead from the spiral's underpass to the pair on met4 and met5
    #
    # The met5 of a lead keeps the met5 spacing from the spiral's outer
    # turn, while its met4 overlaps the end of the underpass.
    set lead_low [expr {$y_lead - $w / 2.0}]
    set lead_high [expr {$y_lead + $w / 2.0}]
    foreach side {outp outn} sign {-1 1} {
        set port [expr {$axis + $sign * $gap / 2.0}]
        set terminal [dict get $placed(pair) $side]
        set inner [expr {$sign < 0 ? [lindex $terminal 3] : [lindex $terminal 1]}]
        lay::rect m4 [expr {$port + $sign * 0.5}] $lead_low $inner $lead_high
        set start [expr {$port - $sign * 1.6}]
        set stop [expr {$inner + $sign * 0.2}]
        lay::rect m5 $start $lead_low $stop $lead_high
        set count [expr {int(floor((abs($stop - $start) - 0.4) / 2.0))}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$start - $sign * (1.2 + 2.0 * $i)}]
            for {set y [expr {$lead_low + 1.2}]} {$y + 1.2 < $lead_high + 1e-9} {set y [expr {$y + 2.0}]} {
                lay::contact via4 $x $y 1.2 1.2
            }
        }
        dict set pins $side [list m5 [expr {min($start, $stop)}] $lead_low [expr {max($start, $stop)}] $lead_high]
    }

    # Run the tank trunks on met4 from below the buffer to the clamps
    #
    # The trunk of outp stops above the buffer's MIM, whose bottom-plate
    # contact also lies on met4, and reaches its top plate from above.
    lassign [dict get $blocks bank trunk] - t2
    lassign [dict get $placed(buffer) outp] - p1 - p2 p3
    set trunk_low [expr {$p3 + 0.35}]
    lay::rect m4 $p1 [expr {$p3 - 0.3}] $p2 [expr {$trunk_low + 0.6}]
    set trunk_high [lindex [dict get $placed(clamp) outp] 4]
    foreach sign {-1 1} {
        lay::rect m4 [expr {$axis + $sign * $edge}] $trunk_low [expr {$axis - $sign * $t2}] $trunk_high
    }

    # Join the spirals' outer ends on a met5 strap to vdd
    set strap_low [expr {$spiral(L2) - $w}]
    lay::rect m5 $spiral(L1) $strap_low [expr {$spiral(L1) + $gap}] $spiral(L2)
    set vdd_low [lindex [dict get $placed(bias) vdd] 2]
    lay::rect m5 [expr {$axis - 0.8}] $vdd_low [expr {$axis + 0.8}] $spiral(L2)

    # Tie the tail between the tail block and the pair on met3
    lassign [dict get $placed(tail) tail] - x1 y1 x2 y2
    lassign [dict get $placed(pair) tail] - u1 v1 u2 v2
    lay::rect m3 $x1 $y1 $x2 $v2
    lay::rect m3 [expr {min($x1, $u1)}] $v1 [expr {max($x2, $u2)}] $v2

    # Lead nbias up the right side on met3 to the mirror's gate rail
    lassign [dict get $placed(bias) nbias] - x1 y1 x2 y2
    lassign [dict get $placed(tail) nbias] - r1 s1 r2 s2
    set x_nbias [expr {$axis + 13.2}]
    lay::stack m1 m3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    lay::rect m3 [expr {($x1 + $x2) / 2.0 - 0.2}] [expr {($y1 + $y2) / 2.0 - 0.25}] [expr {$x_nbias + 0.25}] [expr {($y1 + $y2) / 2.0 + 0.25}]
    lay::rect m3 [expr {$x_nbias - 0.25}] [expr {($y1 + $y2) / 2.0 - 0.25}] [expr {$x_nbias + 0.25}] [expr {($s1 + $s2) / 2.0 + 0.25}]
    lay::rect m1 $r2 $s1 [expr {$x_nbias + 0.2}] $s2
    lay::stack m1 m3 $x_nbias [expr {($s1 + $s2) / 2.0}]

    # Run vtune, vb and band[3:0] down from their blocks to the floor
    set pin_low 0.3
    lassign [dict get $placed(varactor) vtune] - x1 y1 x2 y2
    set x_vtune [expr {$axis + 3.7}]
    lay::rect m3 $x1 $y1 [expr {$x_vtune + 0.25}] $y2
    lay::contact via3 $x_vtune [expr {($y1 + $y2) / 2.0}]
    lay::rect m4 [expr {$x_vtune - 0.25}] $pin_low [expr {$x_vtune + 0.25}] $y2
    dict set pins vtune [list m4 [expr {$x_vtune - 0.25}] $pin_low [expr {$x_vtune + 0.25}] [expr {$pin_low + 0.5}]]
    foreach name {vb band[0] band[1] band[2] band[3]} {
        lassign [dict get $placed(bank) $name] - x1 y1 x2 y2
        lay::rect m4 $x1 $pin_low $x2 $y2
        dict set pins $name [list m4 $x1 $pin_low $x2 [expr {$pin_low + 0.5}]]
    }
    dict unset pins vb
    lassign [dict get $placed(bias) vb] - x1 y1 x2 y2
    lassign [dict get $placed(bank) vb] - b1 - b2 -
    lay::rect m2 $x1 $y1 $b2 $y2
    lay::contact via2 [expr {($b1 + $b2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    lay::contact via3 [expr {($b1 + $b2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    lay::rect m3 [expr {($b1 + $b2) / 2.0 - 0.3}] [expr {($y1 + $y2) / 2.0 - 0.3}] [expr {($b1 + $b2) / 2.0 + 0.3}] [expr {($y1 + $y2) / 2.0 + 0.3}]

    # Draw the substrate ring, open at the middle of its floor
    set ring_low 0.6
    set ring_high [expr {[lindex [dict get $placed(clamp) box] 3] + 0.8}]
    set left [expr {$axis - $ring}]
    set right [expr {$axis + $ring}]
    set band 0.5
    set pieces [list \
        [list $left $ring_low [expr {$left + $band}] [expr {$ring_high + $band}]] \
        [list $left $ring_high $right [expr {$ring_high + $band}]] \
        [list [expr {$right - $band}] $ring_low $right [expr {$ring_high + $band}]] \
        [list $left $ring_low [expr {$axis - 1.5}] [expr {$ring_low + $band}]] \
        [list [expr {$axis + 1.5}] $ring_low $right [expr {$ring_low + $band}]]]
    foreach piece $pieces {
        tap {*}$piece
    }
    dict set pins vss [list m1 [expr {$left + 0.085}] [expr {$ring_low + 0.085}] [expr {$axis - 1.585}] [expr {$ring_low + $band - 0.085}]]

    # Tie every block's taps to the nearer side of the ring
    foreach name {pair varactor bank clamp} {
        foreach shape [dict get $placed($name) taps] {
            lassign $shape layer x1 y1 x2 y2
            if {($x1 + $x2) / 2.0 < $axis} {
                lay::rect li [expr {$left + 0.1}] $y1 $x1 $y2
                set near [expr {$x1 - ($left + $band)}]
            } else {
                lay::rect li $x2 $y1 [expr {$right - 0.1}] $y2
                set near [expr {($right - $band) - $x2}]
            }

            # Merge a tap that ends close to the ring into it
            if {$near < 0.5} {
                if {($x1 + $x2) / 2.0 < $axis} {
                    lay::rect psubdiff [expr {$left + 0.1}] [expr {$y1 - 0.085}] [expr {$x1 + 0.2}] [expr {$y2 + 0.085}]
                } else {
                    lay::rect psubdiff [expr {$x2 - 0.2}] [expr {$y1 - 0.085}] [expr {$right - 0.1}] [expr {$y2 + 0.085}]
                }
            }
        }
    }
    lassign [dict get $placed(tail) vss] - x1 y1 x2 y2
    lay::rect m1 [expr {$left + 0.1}] $y1 $x1 $y2
    lassign [dict get $placed(bias) vss] - x1 y1 x2 y2
    lay::rect m1 $x1 [expr {$ring_low + 0.1}] $x2 $y2
    lassign [dict get $placed(buffer) vss] - x1 y1 x2 y2
    lay::rect m1 $x1 [expr {$ring_low + 0.1}] $x2 $y2

    # Bring the buffer's supply and output to the floor
    foreach name {vdd_buf clk} {
        lassign [dict get $placed(buffer) $name] layer x1 y1 x2 y2
        set x [expr {$x2 + 0.5 + ($name eq "clk" ? 0.0 : 1.0)}]
        lay::stack $layer m3 [expr {$x2 - 0.2}] [expr {($y1 + $y2) / 2.0}]
        lay::rect m3 [expr {$x2 - 0.4}] [expr {($y1 + $y2) / 2.0 - 0.25}] [expr {$x + 0.25}] [expr {($y1 + $y2) / 2.0 + 0.25}]
        lay::rect m3 [expr {$x - 0.25}] $pin_low [expr {$x + 0.25}] [expr {($y1 + $y2) / 2.0 + 0.25}]
        dict set pins $name [list m3 [expr {$x - 0.25}] $pin_low [expr {$x + 0.25}] [expr {$pin_low + 0.5}]]
    }

    # Label every pin of the pin table
    dict set pins vdd [list m5 [expr {$axis - 0.8}] $strap_low [expr {$axis + 0.8}] $spiral(L2)]
    set index 1
    dict for {name kind} $lay::top_pins {
        lassign $kind class use
        lassign [dict get $pins $name] layer x1 y1 x2 y2
        lay::pin $name [dict get {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5} $layer] $x1 $y1 $x2 $y2 $index $class $use
        incr index
    }
    return [dict create axis $axis placed [array get placed]]
}

# Draw one straight piece of substrate tap with li and met1 on it
proc top::tap {x1 y1 x2 y2} {
    lay::rect psubdiff $x1 $y1 $x2 $y2
    lay::rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    lay::rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    lay::rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    lay::rect m1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
}


if {[catch {
    set sizes_path [expr {[info exists env(HOPCOIL_SIZES)] ? $env(HOPCOIL_SIZES) : "build/sizes.tcl"}]
    set spiral_gds [expr {[info exists env(HOPCOIL_SPIRAL_GDS)] ? $env(HOPCOIL_SPIRAL_GDS) : "build/gds/hopcoil_spiral.gds"}]
    set gds_path [expr {[info exists env(HOPCOIL_GDS)] ? $env(HOPCOIL_GDS) : "build/gds/hopcoil_vco.gds"}]
    lay::read_sizes $sizes_path
    drc off
    snap internal
    gds read $spiral_gds
    if {[lsearch [cellname list allcells] hopcoil_spiral] < 0} {
        lay::fail "$spiral_gds holds no cell hopcoil_spiral"
    }
    top::draw
    lay::write hopcoil_vco $gds_path
} message]} {
    puts stderr "layout/vco.tcl: $message"
    if {[info exists env(HOPCOIL_TRACE)]} {
        puts stderr $errorInfo
    }
    exit 1
}
quit -noprompt
