# Layout helpers of the VCO blocks

namespace eval lay {
    variable sizes {}
    variable sizes_path ""

    # List the top cell's pins in port order with their class and use
    variable top_pins {
        vdd {inout power} vdd_buf {inout power} vss {inout ground} vtune {input analog}
        band[3] {input signal} band[2] {input signal} band[1] {input signal} band[0] {input signal}
        outp {inout analog} outn {inout analog} clk {output clock}
    }
}

proc lay::fail {message} {
    return -code error -errorcode {HOPCOIL LAYOUT} $message
}

# Read the size file strictly
proc lay::read_sizes {path} {
    variable sizes
    variable sizes_path
    set sizes [hopcoil::sizes::read $path]
    set sizes_path $path
    return $sizes
}

# Fetch one size, which must be a positive number
proc lay::size {block key} {
    variable sizes
    variable sizes_path
    set value [hopcoil::sizes::get $sizes $block $key $sizes_path]
    if {![hopcoil::finite $value] || $value <= 0} {
        fail "sizes: $block\($key\) in $sizes_path must be a positive number, not '$value'"
    }
    return $value
}

# Fetch one whole count
proc lay::count {block key} {
    set value [size $block $key]
    if {$value != round($value)} {
        fail "sizes: $block\($key\) in $::lay::sizes_path must be a whole number, not '$value'"
    }
    return [expr {int(round($value))}]
}

# Round a length in um to the 0.005 um grid
proc lay::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Set the box in um
proc lay::area {x1 y1 x2 y2} {
    magic::box [format %.3fum [grid $x1]] [format %.3fum [grid $y1]] [format %.3fum [grid $x2]] [format %.3fum [grid $y2]]
}

# Paint a rectangle in um
proc lay::rect {layer x1 y1 x2 y2} {
    area [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw one contact of the kit at the box centre
#
# The kit's procedures paint the cut layer with the metal around it, so
# each contact is given the least size that they accept.
#
# The centre goes on the grid and each size up to a whole 0.01 um, so
# that rounding never leaves a contact under its least size, which the
# kit's procedures skip with no more than a message.
proc lay::contact {kind x y {width 0} {height 0}} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    set width [expr {ceil(max($width, $least) * 100.0 - 1e-6) / 100.0}]
    set height [expr {ceil(max($height, $least) * 100.0 - 1e-6) / 100.0}]
    set x [grid $x]
    set y [grid $y]
    area [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::${kind}_draw
}

# Stack contacts from one metal to another at a point
proc lay::stack {from to x y {width 0} {height 0}} {
    set layers {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set low [lsearch $layers $from]
    set high [lsearch $layers $to]
    if {$low < 0 || $high < 0 || $low >= $high} {
        fail "layout: no contact stack from $from to $to"
    }
    for {set i $low} {$i < $high} {incr i} {
        contact [lindex $cuts $i] $x $y $width $height
    }
}

# Make a device with the kit's Magic generator
#
# The generator prints its errors and goes on, so an empty cell is
# caught here. Magic does not load another cell while a cell is
# selected, so the selection is cleared first.
#
# The generators round every size to 0.01 um, so a width or length off
# that grid is refused rather than drawn as another size.
proc lay::device {type args} {
    foreach key {w l} {
        if {[dict exists $args $key]} {
            set value [dict get $args $key]
            if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
                fail "layout: $type with $key = $value um is off the 0.01 um grid that the kit's generator keeps"
            }
        }
    }
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    set here [cellname list self]
    select clear
    load $cell -silent
    select top cell
    lassign [magic::box values] x1 y1 x2 y2
    select clear
    load $here -silent
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail "layout: the kit's generator drew nothing for $type with $args"
    }
    return $cell
}

# Place a cell with its origin at a point in um
#
# Orientation h mirrors the cell about its vertical axis.
proc lay::place {cell name x y {orient 0}} {
    magic::box 0 0 0 0
    set child "child 0 0 parent [format %.3fum [grid $x]] [format %.3fum [grid $y]]"
    if {$orient eq "0"} {
        getcell $cell {*}$child
    } else {
        getcell $cell $orient {*}$child
    }
    identify $name
    select clear
    return $name
}

# Label a pin on metal and make it a port
proc lay::pin {name layer x1 y1 x2 y2 index {class inout} {use default}} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port $name class $class
    port $name use $use
}

# Start an empty cell
proc lay::start {cell} {
    select clear
    load $cell -silent
    select top cell
    erase *
    foreach child [cellname list children $cell] {
        # Clear instances left from an earlier drawing
        catch {select cell $child; delete}
    }
    return $cell
}

# Write a cell's GDS and check it is there
proc lay::write {cell path} {
    select clear
    load $cell -silent
    file mkdir [file dirname $path]
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        fail "layout: Magic wrote no GDS to $path"
    }
    puts "wrote $cell to $path"
}

# Find the bounding box of one layer of a cell in um
proc lay::extent {cell layer} {
    set here [cellname list self]
    select clear
    load $cell -silent
    select top cell
    select area $layer
    set found [select bbox]
    select clear
    load $here -silent
    if {[llength $found] != 4} {
        fail "layout: cell $cell has no $layer"
    }
    return [lmap value $found {expr {$value * 0.005}}]
}

# Make a multi-finger MOS and measure it
#
# Returns the cell, the finger pitch, the offset that centres the
# diffusion on the placing point and the gate pad rows above (top) and
# below (bottom) the diffusion centre, each as a y range of the poly
# contact. Diffusion j of a placed cell lies at x + (j - nf/2) pitch.
proc lay::mos {type w l nf {top 1} {bottom 1}} {
    set cell [device $type w $w l $l nf $nf guard 0 topc $top botc $bottom full_metal 1]
    set contact [expr {[string match *pfet* $type] ? "pdiffc" : "ndiffc"}]
    lassign [extent $cell $contact] x1 y1 x2 y2
    if {$nf > 1} {
        set pitch [expr {($x2 - $x1 - 0.17) / $nf}]
    } else {
        set pitch [expr {$x2 - $x1 - 0.17}]
    }
    set centre [expr {($y1 + $y2) / 2.0}]
    lassign [extent $cell polycont] - p1 - p2
    return [dict create cell $cell pitch $pitch dy [expr {-$centre}] nf $nf w $w \
        top [list [expr {$p2 - 0.17 - $centre}] [expr {$p2 - $centre}]] \
        bottom [list [expr {$p1 - $centre}] [expr {$p1 + 0.17 - $centre}]]]
}

# Place a measured MOS with its diffusion centred on a point
#
# Returns the x of every diffusion from left to right.
proc lay::put {mos name x y {orient 0}} {
    place [dict get $mos cell] $name $x [expr {$y + [dict get $mos dy]}] $orient
    set nf [dict get $mos nf]
    set found {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend found [expr {$x + ($j - $nf / 2.0) * [dict get $mos pitch]}]
    }
    return $found
}

# Find the inner limit for devices beside the axis
#
# Devices keep 8 um from the spirals' facing edges, and the substrate
# ring takes the outer 0.7 um of what is left.
proc lay::edge {} {
    return [expr {[size vco gap_um] / 2.0 - 8.0 - 0.7}]
}

# Find the bounding box of a cell in um
proc lay::bbox {cell} {
    set here [cellname list self]
    select clear
    load $cell -silent
    select top cell
    set found [magic::box values]
    select clear
    load $here -silent
    return [lmap value $found {expr {$value * 0.005}}]
}

# Move a pin box by an offset, mirrored about x = 0 first for h
proc lay::moved {shape dx dy {orient 0}} {
    lassign $shape layer x1 y1 x2 y2
    if {$orient eq "h"} {
        lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2
    }
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Rise from a met1 rail to a met4 pad that a tank trunk covers
proc lay::riser {x y} {
    contact via1 $x $y
    contact via2 $x $y 0.32 0.32
    contact via3 $x $y 0.4 0.4
    set pad [list [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]]
    rect m3 {*}$pad
    rect m4 {*}$pad
    return [list m4 {*}$pad]
}
