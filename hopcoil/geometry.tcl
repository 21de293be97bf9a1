# Square spiral geometry

namespace eval hopcoil::geometry {
    namespace export spiral place pair check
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
