# Layout read-back of the spirals

namespace eval hopcoil::layoutcheck {
    namespace export read_gds read_pair check rebuild compare
    variable reader [file join [file dirname [file normalize [info script]]] layoutread.py]
}

proc hopcoil::layoutcheck::fail {message} {
    return -code error -errorcode {HOPCOIL LAYOUT} $message
}

# Run the GDS reader on one cell and parse what it prints
#
# The reader flattens the cell in KLayout. It prints each spiral (a
# connected piece of rm5) with its rm5 rectangles, the plain met5 inside
# its bounding box and its rm5 outline, then every hole in the tap and the
# metals, then the nearest shape of each keep-out layer to each spiral.
proc hopcoil::layoutcheck::read_layout {gds cell {folder ""}} {
    variable reader
    if {[file isdirectory $gds]} {
        fail "check-layout: $gds is a folder, not a GDS file"
    }
    if {![file isfile $gds] || ![file readable $gds]} {
        fail "check-layout: cannot read $gds"
    }
    if {[auto_execok python3] eq ""} {
        fail "check-layout: python3 is not on PATH, and its klayout module reads the GDS"
    }
    set status [catch {exec python3 $reader [file normalize $gds] $cell 2>@1} output]

    # Keep the reader's output for a caller that names a folder
    if {$folder ne ""} {
        file mkdir $folder
        set channel [open [file join $folder readback.txt] w]
        puts $channel $output
        close $channel
    }
    foreach line [split $output \n] {
        if {[string match "error: *" $line]} {
            fail "check-layout: [string range $line 7 end]"
        }
    }
    if {$status} {
        fail "check-layout: the GDS reader failed on $gds: [string range $output end-400 end]"
    }
    return [parse $output]
}

# Check that every field of a reader line is a number
proc hopcoil::layoutcheck::numbers {values line} {
    foreach value $values {
        if {![hopcoil::finite $value]} {
            fail "check-layout: the GDS reader printed '$value' where a number belongs: $line"
        }
    }
    return $values
}

# Parse the reader's lines into spirals, loops and keep-out distances
proc hopcoil::layoutcheck::parse {text} {
    set spirals {}
    set loops {}
    set near {}
    set ended 0
    foreach line [split $text \n] {
        if {$ended} {
            fail "check-layout: the GDS reader printed past its end: $line"
        }
        set fields [split $line " "]
        set number [lindex $fields 1]
        if {[lindex $fields 0] in {rm5 m5 outline} && ![dict exists $spirals $number]} {
            fail "check-layout: the GDS reader named spiral '$number' before it was found: $line"
        }
        switch -regexp -- $line {
            {^dbu \S+$} {
                set dbu [numbers $number $line]
            }
            {^cell \S+$} {
            }
            {^spiral \d+( \S+){4}$} {
                if {![info exists dbu]} {
                    fail "check-layout: the GDS reader gave no database unit before spiral $number"
                }
                dict set spirals $number [dict create box [numbers [lrange $fields 2 end] $line] \
                    rm5 {} m5 {} outline {} holes 0 dbu $dbu]
            }
            {^(rm5|m5) \d+( \S+){4}$} {
                set key [lindex $fields 0]
                set rects [dict get $spirals $number $key]
                lappend rects [numbers [lrange $fields 2 end] $line]
                dict set spirals $number $key $rects
            }
            {^outline \d+ \d+( \S+ \S+){4,}$} {
                dict set spirals $number holes [lindex $fields 2]
                dict set spirals $number outline [numbers [lrange $fields 3 end] $line]
            }
            {^loop \S+( \S+){8}$} {
                lappend loops [dict create layer [lindex $fields 1] \
                    hole [numbers [lrange $fields 2 5] $line] shape [numbers [lrange $fields 6 9] $line]]
            }
            {^near \S+ \d+( \S+){5}$} {
                dict set near [lindex $fields 1] [lindex $fields 2] [dict create \
                    distance [numbers [lindex $fields 3] $line] shape [numbers [lrange $fields 4 7] $line]]
            }
            {^clear \S+ \d+$} {
                dict set near [lindex $fields 1] [lindex $fields 2] {}
            }
            {^end$} {
                set ended 1
            }
            default {
                fail "check-layout: unparsed line from the GDS reader: $line"
            }
        }
    }
    if {!$ended} {
        fail "check-layout: the GDS reader stopped before its end"
    }
    return [dict create spirals $spirals loops $loops near $near]
}

# Tell whether a point lies strictly inside one of the rectangles
proc hopcoil::layoutcheck::covered {rects x y} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            return 1
        }
    }
    return 0
}

# Find the outer end and the winding sense of a spiral from its rm5
#
# The outer end is the one corner of the bounding box without rm5, since
# its w x w square is plain met5. Just past that square the trace goes on
# along one edge, and the spacing to the first turn lies along the other.
# The probes sit half a database unit past the square, where no edge lies.
proc hopcoil::layoutcheck::orient {rects box w dbu} {
    lassign $box x1 y1 x2 y2
    set half [expr {$w / 2.0}]
    set past [expr {$w + $dbu / 2.0}]

    # Find the corner without rm5
    set ends {}
    foreach {name x y sx sy} [list "lower left" $x1 $y1 1 1 "lower right" $x2 $y1 -1 1 \
            "upper left" $x1 $y2 1 -1 "upper right" $x2 $y2 -1 -1] {
        if {![covered $rects [expr {$x + $sx * $half}] [expr {$y + $sy * $half}]]} {
            lappend ends [list $name $x $y $sx $sy]
        }
    }
    if {[llength $ends] != 1} {
        fail "check-layout: [llength $ends] corners of the spiral at [box_text $box] hold no rm5, so its outer end\
            can't be found"
    }
    lassign [lindex $ends 0] outer x y sx sy

    # Follow the trace out of the end square
    set along_x [covered $rects [expr {$x + $sx * $past}] [expr {$y + $sy * $half}]]
    set along_y [covered $rects [expr {$x + $sx * $half}] [expr {$y + $sy * $past}]]
    if {$along_x == $along_y} {
        fail "check-layout: the trace of the spiral at [box_text $box] can't be followed out of its outer end\
            at the $outer corner"
    }
    set turn [expr {$along_x ? $sx * $sy : -$sx * $sy}]
    return [dict create outer $outer run [expr {$along_x ? "x" : "y"}] \
        sense [expr {$turn > 0 ? "counter-clockwise" : "clockwise"}]]
}

# Rebuild one spiral of the reader from its rm5 and its end squares
#
# The rays see rm5 and only the plain met5 inside the bounding box, so a
# strap or lead that touches the spiral from outside changes nothing.
proc hopcoil::layoutcheck::spiral {record} {
    set found [rebuild [concat [dict get $record rm5] [dict get $record m5]]]
    dict set found box [dict get $record box]
    dict set found outline [dict get $record outline]
    set sense [orient [dict get $record rm5] [dict get $record box] [dict get $found w] [dict get $record dbu]]
    return [dict merge $found $sense]
}

# Read the one spiral of a cell
proc hopcoil::layoutcheck::read_gds {gds cell {folder ""}} {
    set records [dict get [read_layout $gds $cell $folder] spirals]
    if {[dict size $records] != 1} {
        fail "check-layout: cell $cell in $gds holds [dict size $records] spirals (connected pieces of rm5), not 1"
    }
    return [spiral [lindex [dict values $records] 0]]
}

# Read the two spirals of the VCO's top cell, left first
proc hopcoil::layoutcheck::read_pair {gds {cell hopcoil_vco} {folder ""}} {
    set records [dict get [read_layout $gds $cell $folder] spirals]
    if {[dict size $records] != 2} {
        fail "check-layout: cell $cell in $gds holds [dict size $records] spirals (connected pieces of rm5), not 2"
    }
    set pair {}
    foreach record [dict values $records] side {left right} {
        lappend pair [dict replace [spiral $record] side $side]
    }
    return $pair
}

# Merge the met5 cut by a ray into strips
#
# The ray runs along axis 0 (x) or 1 (y) at the fixed coordinate, from
# start to stop. Touching pieces join into one strip.
proc hopcoil::layoutcheck::strips {rects axis fixed start stop} {
    set other [expr {1 - $axis}]
    set pieces {}
    foreach rect $rects {
        set low [lindex $rect $other]
        set high [lindex $rect [expr {$other + 2}]]
        if {$fixed <= $low || $fixed >= $high} {
            continue
        }
        set a [expr {max([lindex $rect $axis], min($start, $stop))}]
        set b [expr {min([lindex $rect [expr {$axis + 2}]], max($start, $stop))}]
        if {$b > $a} {
            lappend pieces [list $a $b]
        }
    }
    set merged {}
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece a b
        if {[llength $merged] > 0 && $a <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max($b, [lindex $merged end 1])}]
        } else {
            lappend merged $piece
        }
    }
    return $merged
}

# Rebuild turns, segments, width, spacing and outer size from met5
proc hopcoil::layoutcheck::rebuild {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]

    # Cast a ray from the centre to each side
    set rays [dict create \
        left [strips $rects 0 $yc $x1 $xc] \
        right [strips $rects 0 $yc $xc $x2] \
        bottom [strips $rects 1 $xc $y1 $yc] \
        top [strips $rects 1 $xc $yc $y2]]
    set widths {}
    set spaces {}
    set centres [dict create left $xc right $xc bottom $yc top $yc]
    dict for {side cut} $rays {
        if {[llength $cut] == 0} {
            fail "check-layout: no met5 between the centre and the $side side"
        }
        set centre [dict get $centres $side]
        foreach strip $cut {
            lassign $strip a b
            if {abs($a - $centre) < 1e-6 || abs($b - $centre) < 1e-6} {
                fail "check-layout: met5 covers the centre of the spiral, so its turns can't be counted"
            }
            lappend widths [expr {$b - $a}]
        }
        for {set i 1} {$i < [llength $cut]} {incr i} {
            lappend spaces [expr {[lindex $cut $i 0] - [lindex $cut [expr {$i - 1}] 1]}]
        }
    }
    set counts [dict map {side cut} $rays {llength $cut}]
    set turns [tcl::mathfunc::min {*}[dict values $counts]]
    set segments [tcl::mathop::+ {*}[dict values $counts]]
    return [dict create N $turns Z $segments L1 [expr {$x2 - $x1}] L2 [expr {$y2 - $y1}] \
        w [lindex $widths 0] s [expr {[llength $spaces] > 0 ? [lindex $spaces 0] : ""}] \
        widths $widths spaces $spaces counts $counts]
}

# List every way the read-back differs from the size file
proc hopcoil::layoutcheck::compare {found sizes grid} {
    set misses {}
    foreach key {N Z} {
        set want [hopcoil::sizes::get $sizes spiral $key]
        if {[dict get $found $key] != $want} {
            lappend misses "$key is [dict get $found $key] in the layout and $want in the size file"
        }
    }
    foreach key {L1 L2} {
        set want [hopcoil::sizes::get $sizes spiral $key]
        if {abs([dict get $found $key] - $want) > $grid + 1e-9} {
            lappend misses [format "%s is %.4f um in the layout and %s um in the size file" $key [dict get $found $key] $want]
        }
    }
    foreach {key list} {w widths s spaces} {
        set want [hopcoil::sizes::get $sizes spiral $key]
        foreach value [dict get $found $list] {
            if {abs($value - $want) > $grid + 1e-9} {
                lappend misses [format "a strip has %s = %.4f um in the layout and %s um in the size file" $key $value $want]
                break
            }
        }
    }
    return $misses
}

# Put an outline in counter-clockwise order from its lowest left corner
proc hopcoil::layoutcheck::canonical {points} {
    set corners [lmap {x y} $points {list $x $y}]
    set area 0.0
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        set area [expr {$area + [lindex $a 0] * [lindex $b 1] - [lindex $b 0] * [lindex $a 1]}]
    }
    if {$area < 0} {
        set corners [lreverse $corners]
    }
    set start 0
    for {set i 1} {$i < [llength $corners]} {incr i} {
        lassign [lindex $corners $i] x y
        lassign [lindex $corners $start] bx by
        if {$x < $bx - 1e-6 || (abs($x - $bx) <= 1e-6 && $y < $by)} {
            set start $i
        }
    }
    return [concat {*}[lrange $corners $start end] {*}[lrange $corners 0 [expr {$start - 1}]]]
}

# Measure how far the mirror image of the left spiral lies from the right
#
# The left rm5 outline is mirrored about the vertical line halfway across
# the gap. Equal shapes then match corner by corner, and the error is the
# largest offset of a corner. It is "" when the corner counts differ.
proc hopcoil::layoutcheck::mirror_error {left right} {
    set axis [expr {([lindex [dict get $left box] 2] + [lindex [dict get $right box] 0]) / 2.0}]
    set image {}
    foreach {x y} [dict get $left outline] {
        lappend image [expr {2.0 * $axis - $x}] $y
    }
    set one [canonical $image]
    set other [canonical [dict get $right outline]]
    if {[llength $one] != [llength $other]} {
        return ""
    }
    set error 0.0
    foreach a $one b $other {
        set error [expr {max($error, abs($a - $b))}]
    }
    return $error
}

# Give the number of spirals a cell must hold
proc hopcoil::layoutcheck::expected {cell} {
    return [expr {$cell eq "hopcoil_vco" ? 2 : 1}]
}

# Name a spiral in a message
proc hopcoil::layoutcheck::title {side} {
    switch -glob -- $side {
        single { return "the spiral" }
        spiral* { return "spiral [string range $side 6 end]" }
        default { return "the $side spiral" }
    }
}

proc hopcoil::layoutcheck::box_text {box} {
    return [format "(%.4f, %.4f)-(%.4f, %.4f)" {*}$box]
}

# Check the options of check, naming each bad one with its value
#
# The grid must stay under 0.01 um. The spiral command writes lengths on a
# 0.01 um step and the layout rounds them to the kit's 0.005 um grid, so
# a tolerance of a whole step would pass a spiral drawn one step off its
# size file.
proc hopcoil::layoutcheck::settings {cell args} {
    if {[llength $args] % 2 != 0} {
        fail "check-layout: options come in pairs, not '$args'"
    }
    set options [dict merge {-grid 0.005 -keepout 8.0 -spirals ""} $args]
    dict for {key value} $options {
        if {$key ni {-grid -keepout -spirals}} {
            fail "check-layout: unknown option $key"
        }
    }
    set grid [dict get $options -grid]
    if {![hopcoil::finite $grid] || $grid <= 0 || $grid >= 0.01} {
        fail "check-layout: -grid must be a number of um above 0 and under 0.01, not '$grid'"
    }
    set keepout [dict get $options -keepout]
    if {![hopcoil::finite $keepout] || $keepout < 0} {
        fail "check-layout: -keepout must be a number of um from 0 up, not '$keepout'"
    }
    if {[dict get $options -spirals] eq ""} {
        dict set options -spirals [expected $cell]
    }
    if {[dict get $options -spirals] ni {1 2}} {
        fail "check-layout: -spirals must be 1 or 2, not '[dict get $options -spirals]'"
    }
    return $options
}

# Check the spirals of a cell, their pairing, loops and keep-out
#
# Each spiral is held to the size file within the grid. The gap, the
# mirror error and the alignment of a pair are held within half a grid
# step, so a whole step on the grid fails and rounding alone passes. The
# result holds what was read and the list of misses.
proc hopcoil::layoutcheck::check {gds cell sizes args} {
    set options [settings $cell {*}$args]
    set grid [dict get $options -grid]
    set keepout [dict get $options -keepout]
    set want [dict get $options -spirals]
    set layout [read_layout $gds $cell]
    set records [dict get $layout spirals]
    set count [dict size $records]
    set misses {}
    if {$count != $want} {
        lappend misses "cell $cell holds $count [expr {$count == 1 ? "spiral" : "spirals"}]\
            (connected pieces of rm5), and it must hold $want"
    }

    # Name the spirals by their place from the left
    set names [dict create]
    set number 0
    foreach key [dict keys $records] {
        incr number
        if {$count == 1 && $want == 1} {
            dict set names $key single
        } elseif {$count == 2 && $want == 2} {
            dict set names $key [lindex {left right} [expr {$number - 1}]]
        } else {
            dict set names $key spiral$number
        }
    }

    # Rebuild each spiral and hold it to the size file and its orientation
    set drawn {outer "upper right" sense counter-clockwise}
    set mirrored {outer "upper left" sense clockwise}
    set spirals {}
    dict for {key record} $records {
        set side [dict get $names $key]
        set label [expr {$side eq "single" ? "" : " ([regsub {^the } [title $side] {}])"}]
        if {[catch {spiral $record} found info]} {
            if {[dict get $info -errorcode] ne {HOPCOIL LAYOUT}} {
                return -options $info $found
            }
            regsub {^check-layout: } $found "" found
            lappend misses "the spiral at [box_text [dict get $record box]] can't be read: $found$label"
            continue
        }
        dict set found side $side
        lappend spirals $found
        foreach miss [compare $found $sizes $grid] {
            lappend misses $miss$label
        }
        switch -- $side {
            single - left { set expect $drawn; set how "in the generator's orientation" }
            right { set expect $mirrored; set how "mirrored about a vertical axis" }
            default { continue }
        }
        if {[dict get $found outer] ne [dict get $expect outer] || [dict get $found run] ne "x"} {
            lappend misses "the trace runs [dict get $found sense] from the outer end at the [dict get $found outer]\
                corner, first along [dict get $found run], and it must run [dict get $expect sense] from the\
                [dict get $expect outer] corner, first along x, $how$label"
        }
    }

    # Hold the pair's gap, mirror image and alignment
    set result [dict create count $count want $want spirals $spirals gap "" mirror "" bottom "" top ""]
    if {[llength $spirals] == 2 && $want == 2 && $count == 2} {
        lassign $spirals left right
        lassign [dict get $left box] lx1 ly1 lx2 ly2
        lassign [dict get $right box] rx1 ry1 rx2 ry2
        set limit [expr {$grid / 2.0}]
        set gap_um [hopcoil::sizes::get $sizes vco gap_um]
        set gap [expr {$rx1 - $lx2}]
        set mirror [mirror_error $left $right]
        set bottom [expr {$ry1 - $ly1}]
        set top [expr {$ry2 - $ly2}]
        dict set result gap $gap
        dict set result mirror $mirror
        dict set result bottom $bottom
        dict set result top $top
        if {abs($gap - $gap_um) > $limit} {
            lappend misses [format "the gap between the spirals is %.4f um in the layout and %s um in the size file" \
                $gap $gap_um]
        }
        if {$mirror eq ""} {
            lappend misses "the rm5 outlines of the spirals have different corner counts, so the right one is not\
                the mirror image of the left"
        } elseif {$mirror > $limit} {
            lappend misses [format "the right spiral lies %.4f um from the mirror image of the left, more than\
                half the %s um grid" $mirror $grid]
        }
        foreach {name offset} [list bottom $bottom top $top] {
            if {abs($offset) > $limit} {
                lappend misses [format "the %ss of the spirals lie %.4f um apart" $name [expr {abs($offset)}]]
            }
        }
    }

    # Report closed loops in the tap and the metals
    set loops [dict get $layout loops]
    foreach loop $loops {
        lappend misses "[dict get $loop layer] closes a loop around [box_text [dict get $loop hole]]\
            (the shape spans [box_text [dict get $loop shape]])"
    }
    dict set result loops $loops

    # Keep devices, wells and taps away from every spiral
    set keep {}
    dict for {layer found} [dict get $layout near] {
        set least {}
        dict for {key near} $found {
            if {$near eq ""} {
                continue
            }
            dict set near side [dict get $names $key]
            if {$least eq "" || [dict get $near distance] < [dict get $least distance]} {
                set least $near
            }
            set where [format "%s at %s" $layer [box_text [dict get $near shape]]]
            if {[dict get $near distance] == 0} {
                lappend misses "$where touches or lies under [title [dict get $names $key]]'s bounding box"
            } elseif {[dict get $near distance] < $keepout} {
                lappend misses [format "%s lies %.4f um from %s bounding box, inside the %s um keep-out" \
                    $where [dict get $near distance] "[title [dict get $names $key]]'s" $keepout]
            }
        }
        dict set keep $layer $least
    }
    dict set result keepout $keep
    dict set result misses $misses
    return $result
}
