# Square spiral geometry

namespace eval hopcoil::geometry {
    namespace export spiral rectangles edges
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
