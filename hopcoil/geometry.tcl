# Square spiral geometry

namespace eval hopcoil::geometry {
    namespace export spiral place pair check rectangles edges
}

proc hopcoil::geometry::fail {message} {
    return -code error -errorcode {HOPCOIL GEOMETRY} $message
}

# Build the centre-line segments of a square spiral
#
# The origin is the outer lower-left corner. The outer end sits at the
# upper-right corner and the trace runs left, down, right and up, so the
# first three segments are full length and each later pair steps in by
# one pitch. The underpass leaves the inner end to the right on met4.
proc hopcoil::geometry::spiral {N Z L1 L2 w s} {
    foreach {name value} [list N $N Z $Z L1 $L1 L2 $L2 w $w s $s] {
        if {![hopcoil::finite $value]} {
            fail "geometry: $name is not a number: '$value'"
        }
    }
    if {$N != round($N) || $Z != round($Z)} {
        fail "geometry: N and Z must be whole numbers (N = $N, Z = $Z)"
    }
    set N [expr {int(round($N))}]
    set Z [expr {int(round($Z))}]
    if {$N < 1 || $Z < 4 * $N || $Z > 4 * $N + 3} {
        fail "geometry: Z = $Z segments does not make N = $N whole turns (need 4N <= Z <= 4N+3)"
    }
    if {$w <= 0 || $s <= 0} {
        fail "geometry: width and spacing must be positive (w = $w, s = $s)"
    }

    set p [expr {$w + $s}]
    set A [expr {$L1 - $w}]
    set B [expr {$L2 - $w}]
    set x [expr {$L1 - $w / 2.0}]
    set y [expr {$L2 - $w / 2.0}]
    set segments {}
    set points [list [list $x $y]]
    set length 0.0

    # Walk the segments left, down, right, up
    for {set k 1} {$k <= $Z} {incr k} {
        if {$k == 1} {
            set size $A
        } elseif {$k % 2 == 0} {
            set size [expr {$B - ($k / 2 - 1) * $p}]
        } else {
            set size [expr {$A - (($k - 3) / 2) * $p}]
        }
        if {$size < 2 * $w} {
            fail "geometry: segment $k is [format %.3f $size] um long, under twice the width $w um, so the spiral does not fit in $L1 x $L2 um"
        }
        switch [expr {$k % 4}] {
            1 { set dx -1; set dy 0 }
            2 { set dx 0; set dy -1 }
            3 { set dx 1; set dy 0 }
            0 { set dx 0; set dy 1 }
        }
        set x2 [expr {$x + $dx * $size}]
        set y2 [expr {$y + $dy * $size}]
        if {$dy == 0} {
            lappend segments [dict create axis x at $y from $x to $x2 sign $dx length $size]
        } else {
            lappend segments [dict create axis y at $x from $y to $y2 sign $dy length $size]
        }
        set length [expr {$length + $size}]
        set x $x2
        set y $y2
        lappend points [list $x $y]
    }

    # Count the turns the underpass passes under on its way out
    set crossings 0
    foreach segment [lrange $segments 0 end-1] {
        set at [dict get $segment at]
        set low [expr {min([dict get $segment from], [dict get $segment to])}]
        set high [expr {max([dict get $segment from], [dict get $segment to])}]
        if {[dict get $segment axis] eq "y"} {
            if {$at > $x && $y > $low && $y < $high} {
                incr crossings
            }
        } elseif {abs($at - $y) < $p - 1e-9 && $high > $x} {
            fail "geometry: the underpass would run along segment at y = $at um"
        }
    }

    # Refuse a last segment that ends running left, since the underpass would run back under it
    set last [lindex $segments end]
    if {[dict get $last axis] eq "x" && [dict get $last sign] < 0} {
        fail "geometry: Z = $Z ends running left, so the underpass would run back under its last segment"
    }

    return [dict create N $N Z $Z L1 $L1 L2 $L2 w $w s $s \
        segments $segments points $points length $length \
        area [expr {$L1 * $L2}] crossings $crossings \
        inner [list $x $y] underpass_length [expr {$L1 - $x}] \
        body_length [expr {$length - $w}]]
}

# Check a list of centre-line segments before it is moved or summed
#
# Every segment is a dict with axis x or y, finite at, from and to, a
# sign of +1 or -1 that matches the direction from from to to, and a
# length equal to the distance between them.
proc hopcoil::geometry::check {segments who} {
    if {[catch {llength $segments} count] || $count == 0} {
        fail "$who: the segment list is empty or not a list"
    }
    set index 0
    foreach segment $segments {
        incr index
        if {[catch {dict size $segment}]} {
            fail "$who: segment $index is not a dict: '$segment'"
        }
        foreach key {axis at from to sign length} {
            if {![dict exists $segment $key]} {
                fail "$who: segment $index has no $key: '$segment'"
            }
        }
        if {[dict get $segment axis] ni {x y}} {
            fail "$who: segment $index has axis '[dict get $segment axis]', not x or y"
        }
        foreach key {at from to length} {
            if {![hopcoil::finite [dict get $segment $key]]} {
                fail "$who: segment $index has $key '[dict get $segment $key]', not a number"
            }
        }
        set sign [dict get $segment sign]
        if {![hopcoil::finite $sign] || ($sign != 1 && $sign != -1)} {
            fail "$who: segment $index has sign '$sign', not 1 or -1"
        }
        set run [expr {[dict get $segment to] - [dict get $segment from]}]
        if {$run * $sign <= 0} {
            fail "$who: segment $index runs from [dict get $segment from] to [dict get $segment to] against its sign $sign"
        }
        if {abs(abs($run) - [dict get $segment length]) > 1e-6 * (1.0 + abs($run))} {
            fail "$who: segment $index has length [dict get $segment length] but runs [expr {abs($run)}] um"
        }
    }
}

# Move a geometry by (dx, dy), mirrored first about x = 0 when asked
#
# The mirror flips every x coordinate, so segments along x reverse their
# direction of travel and the winding sense of the spiral reverses.
proc hopcoil::geometry::place {geometry dx dy mirror} {
    foreach {name value} [list dx $dx dy $dy] {
        if {![hopcoil::finite $value]} {
            fail "place: $name is not a number: '$value'"
        }
    }
    if {![string is boolean -strict $mirror]} {
        fail "place: mirror must be a boolean, not '$mirror'"
    }
    foreach key {segments points inner} {
        if {![dict exists $geometry $key]} {
            fail "place: the geometry has no $key"
        }
    }
    check [dict get $geometry segments] place
    set flip [expr {$mirror ? -1 : 1}]

    # Move the segments
    set segments {}
    foreach segment [dict get $geometry segments] {
        if {[dict get $segment axis] eq "x"} {
            dict set segment at [expr {[dict get $segment at] + $dy}]
            dict set segment from [expr {$flip * [dict get $segment from] + $dx}]
            dict set segment to [expr {$flip * [dict get $segment to] + $dx}]
            dict set segment sign [expr {$flip * [dict get $segment sign]}]
        } else {
            dict set segment at [expr {$flip * [dict get $segment at] + $dx}]
            dict set segment from [expr {[dict get $segment from] + $dy}]
            dict set segment to [expr {[dict get $segment to] + $dy}]
        }
        lappend segments $segment
    }

    # Move the corner points and the inner end
    set points [lmap point [dict get $geometry points] {
        lassign $point x y
        list [expr {$flip * $x + $dx}] [expr {$y + $dy}]
    }]
    lassign [dict get $geometry inner] x y
    set inner [list [expr {$flip * $x + $dx}] [expr {$y + $dy}]]

    return [dict replace $geometry segments $segments points $points inner $inner]
}

# Place two spirals as the VCO top cell does
#
# Spiral p stays as drawn, with both ports on its right. Spiral n is its
# mirror image about the vertical line halfway between them, so the metal
# edges of the facing outer segments are gap um apart.
proc hopcoil::geometry::pair {geometry gap} {
    if {![hopcoil::finite $gap] || $gap <= 0} {
        fail "pair: the gap must be a positive number of um, not '$gap'"
    }
    if {![dict exists $geometry w] || ![hopcoil::finite [dict get $geometry w]]} {
        fail "pair: the geometry has no width w"
    }
    if {![dict exists $geometry segments]} {
        fail "pair: the geometry has no segments"
    }
    check [dict get $geometry segments] pair

    # Find the right edge of the metal
    set right -1e300
    foreach segment [dict get $geometry segments] {
        if {[dict get $segment axis] eq "x"} {
            set right [expr {max($right, [dict get $segment from], [dict get $segment to])}]
        } else {
            set right [expr {max($right, [dict get $segment at])}]
        }
    }
    set edge [expr {$right + [dict get $geometry w] / 2.0}]

    # Mirror about the line halfway across the gap
    set axis [expr {$edge + $gap / 2.0}]
    return [list $geometry [place $geometry [expr {2.0 * $axis}] 0 1]]
}

# List the drawn met5 rectangles of a spiral as x1 y1 x2 y2 in um
#
# Each segment is drawn w/2 past both of its end points, as the layout
# draws it, so neighbouring segments overlap in a w x w corner square.
proc hopcoil::geometry::rectangles {geometry} {
    set half [expr {[dict get $geometry w] / 2.0}]
    set boxes {}
    foreach segment [dict get $geometry segments] {
        set at [dict get $segment at]
        set low [expr {min([dict get $segment from], [dict get $segment to]) - $half}]
        set high [expr {max([dict get $segment from], [dict get $segment to]) + $half}]
        if {[dict get $segment axis] eq "x"} {
            lappend boxes [list $low [expr {$at - $half}] $high [expr {$at + $half}]]
        } else {
            lappend boxes [list [expr {$at - $half}] $low [expr {$at + $half}] $high]
        }
    }
    return $boxes
}

# Sort the outline of a union of rectangles by what each edge faces
#
# Every piece of the outline looks straight out from the metal. It faces
# the next rectangle in that direction at some gap, or nothing at all.
# The result holds the free length and a dict of gap to facing length,
# all in um, over the horizontal and the vertical edges together.
proc hopcoil::geometry::edges {rectangles} {
    # Snap the corners to 1e-6 um to merge rounding noise
    set boxes {}
    foreach box $rectangles {
        if {[llength $box] != 4} {
            fail "geometry: a rectangle needs x1 y1 x2 y2, not '$box'"
        }
        foreach value $box {
            if {![hopcoil::finite $value]} {
                fail "geometry: rectangle corner is not a number: '$value'"
            }
        }
        lassign [lmap value $box {expr {round($value * 1e6) / 1e6}}] x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            fail "geometry: rectangle '$box' is empty or reversed"
        }
        lappend boxes [list $x1 $y1 $x2 $y2]
    }

    set free 0.0
    set facing {}
    foreach {across along} {0 1 1 0} {
        # Cut the plane into strips between the distinct coordinates across
        set cuts {}
        set sides {}
        foreach box $boxes {
            set low [lindex $box $across]
            set high [lindex $box [expr {$across + 2}]]
            lappend cuts $low $high
            lappend sides [list $low $high [lindex $box $along] [lindex $box [expr {$along + 2}]]]
        }
        set cuts [lsort -real -unique $cuts]

        # Hand every rectangle to the strips it spans, lowest start first
        set strips [lrepeat [expr {[llength $cuts] - 1}] {}]
        foreach side [lsort -real -index 2 $sides] {
            lassign $side low high start end
            set first [lsearch -sorted -real -exact $cuts $low]
            set last [expr {[lsearch -sorted -real -exact $cuts $high] - 1}]
            for {set i $first} {$i <= $last} {incr i} {
                lset strips $i [concat [lindex $strips $i] [list $start $end]]
            }
        }
        foreach low [lrange $cuts 0 end-1] high [lrange $cuts 1 end] spans $strips {
            if {[llength $spans] == 0} {
                continue
            }
            set width [expr {$high - $low}]

            # Merge the metal along this strip into runs
            set runs {}
            set top ""
            foreach {start end} $spans {
                if {$top ne "" && $start <= $top} {
                    if {$end > $top} {
                        set top $end
                    }
                } else {
                    if {$top ne ""} {
                        lappend runs $top
                    }
                    lappend runs $start
                    set top $end
                }
            }
            lappend runs $top

            # Give the two outer edges to the free length and each gap two edges
            set free [expr {$free + 2.0 * $width}]
            foreach {before after} [lrange $runs 1 end-1] {
                set gap [format %.9g [expr {$after - $before}]]
                if {![dict exists $facing $gap]} {
                    dict set facing $gap 0.0
                }
                dict set facing $gap [expr {[dict get $facing $gap] + 2.0 * $width}]
            }
        }
    }
    return [dict create free $free facing $facing]
}
