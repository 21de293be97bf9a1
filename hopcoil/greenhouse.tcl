# Greenhouse inductance of a square spiral

namespace eval hopcoil::greenhouse {
    namespace export inductance self mutual coupling pair_mutual
}

# Self inductance of a straight bar in henry, sizes in um
proc hopcoil::greenhouse::self {length w t} {
    set l [expr {$length * 1e-4}]
    set wt [expr {($w + $t) * 1e-4}]
    return [expr {2.0 * $l * (log(2.0 * $l / $wt) + 0.50049 + $wt / (3.0 * $l)) * 1e-9}]
}

# Geometric mean distance of two equal parallel strips
proc hopcoil::greenhouse::gmd {d w} {
    set r [expr {double($d) / $w}]
    set series 0.0
    foreach {k n} {12 2 60 4 168 6 360 8 660 10} {
        set series [expr {$series + 1.0 / ($k * pow($r, $n))}]
    }
    return [expr {$d * exp(-$series)}]
}

# Take u asinh(u/g) - sqrt(u^2 + g^2), whose second derivative is 1/r
proc hopcoil::greenhouse::primitive {u g} {
    set x [expr {abs($u) / $g}]
    set arc [expr {log($x + sqrt($x * $x + 1.0))}]
    return [expr {abs($u) * $arc - sqrt($u * $u + $g * $g)}]
}

# Mutual inductance of two parallel filaments in henry, sizes in um
#
# The filaments span [a1, a2] and [b1, b2] along their common axis and
# sit a distance g apart.
proc hopcoil::greenhouse::mutual {a1 a2 b1 b2 g} {
    set sum [expr {[primitive [expr {$a2 - $b1}] $g] - [primitive [expr {$a1 - $b1}] $g] \
        - [primitive [expr {$a2 - $b2}] $g] + [primitive [expr {$a1 - $b2}] $g]}]
    return [expr {1e-7 * $sum * 1e-6}]
}

# Mutual inductance of two filaments on one line in henry, sizes in um
#
# This is the limit of mutual as g goes to zero. The logarithms of g
# cancel only while the filaments do not overlap, so callers must
# refuse overlapping ones.
proc hopcoil::greenhouse::collinear {a1 a2 b1 b2} {
    set sum 0.0
    foreach {u sign} [list [expr {$a2 - $b1}] 1 [expr {$a1 - $b1}] -1 \
        [expr {$a2 - $b2}] -1 [expr {$a1 - $b2}] 1] {
        set u [expr {abs($u)}]
        if {$u > 0} {
            set sum [expr {$sum + $sign * $u * log($u)}]
        }
    }
    return [expr {1e-7 * $sum * 1e-6}]
}

# Sum self and signed mutual terms over every pair of parallel segments
proc hopcoil::greenhouse::inductance {geometry t} {
    set w [dict get $geometry w]
    set segments [dict get $geometry segments]
    set total 0.0
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set one [lindex $segments $i]
        set total [expr {$total + [self [dict get $one length] $w $t]}]
        set a1 [expr {min([dict get $one from], [dict get $one to])}]
        set a2 [expr {max([dict get $one from], [dict get $one to])}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set two [lindex $segments $j]
            if {[dict get $two axis] ne [dict get $one axis]} {
                continue
            }
            set d [expr {abs([dict get $two at] - [dict get $one at])}]
            set b1 [expr {min([dict get $two from], [dict get $two to])}]
            set b2 [expr {max([dict get $two from], [dict get $two to])}]

            # An underpass may continue its spiral's last segment on one line
            if {$d < 1e-6} {
                if {min($a2, $b2) - max($a1, $b1) > 1e-6} {
                    fail [format "inductance: two %s-axis segments at %g um overlap from %g to %g um on one line" \
                        [dict get $one axis] [dict get $one at] [expr {max($a1, $b1)}] [expr {min($a2, $b2)}]]
                }
                set m [collinear $a1 $a2 $b1 $b2]
            } else {
                set m [mutual $a1 $a2 $b1 $b2 [gmd $d $w]]
            }
            set total [expr {$total + 2.0 * [dict get $one sign] * [dict get $two sign] * $m}]
        }
    }
    return $total
}

proc hopcoil::greenhouse::fail {message} {
    return -code error -errorcode {HOPCOIL GREENHOUSE} $message
}

# Mutual inductance in henry of two segment lists, sizes in um
#
# Both lists carry the same current from their outer end to their inner
# end. Every parallel pair adds its filament M at the strips' geometric
# mean distance, signed by the product of the two directions of travel.
# The thickness t is checked but does not enter, because inductance
# takes the strips' mean distance from w alone.
proc hopcoil::greenhouse::coupling {segments_a segments_b w t} {
    foreach {name value} [list w $w t $t] {
        if {![hopcoil::finite $value] || $value <= 0} {
            fail "coupling: $name must be a positive number of um, not '$value'"
        }
    }
    hopcoil::geometry::check $segments_a "coupling, first list"
    hopcoil::geometry::check $segments_b "coupling, second list"

    set total 0.0
    foreach one $segments_a {
        set a1 [expr {min([dict get $one from], [dict get $one to])}]
        set a2 [expr {max([dict get $one from], [dict get $one to])}]
        foreach two $segments_b {
            if {[dict get $two axis] ne [dict get $one axis]} {
                continue
            }
            set d [expr {abs([dict get $two at] - [dict get $one at])}]
            set b1 [expr {min([dict get $two from], [dict get $two to])}]
            set b2 [expr {max([dict get $two from], [dict get $two to])}]

            # Refuse strips that lie on each other
            #
            # The mean distance series only holds for d >= w. Closer strips
            # that also share a stretch of their axis overlap in metal.
            # Strips closer than w that lie end to end are taken as
            # filaments d apart, and on one line (d = 0) by their limit.
            if {$d < $w * (1.0 - 1e-9)} {
                set shared [expr {min($a2, $b2) - max($a1, $b1)}]
                if {$shared > 0} {
                    fail [format "coupling: %s-axis segments at %g and %g um overlap over %g um, closer than the width %g um" \
                        [dict get $one axis] [dict get $one at] [dict get $two at] $shared $w]
                }
                if {$d == 0} {
                    set m [collinear $a1 $a2 $b1 $b2]
                } else {
                    set m [mutual $a1 $a2 $b1 $b2 $d]
                }
            } else {
                set m [mutual $a1 $a2 $b1 $b2 [gmd $d $w]]
            }
            set total [expr {$total + [dict get $one sign] * [dict get $two sign] * $m}]
        }
    }
    if {![hopcoil::finite $total]} {
        fail "coupling: the sum is not a finite number ($total)"
    }
    return $total
}

# M, Ls and k of a spiral and its mirror image gap um away
#
# The currents run from port a to port b in both spirals. The tank sees
# the differential inductance 2 (Ls - M).
proc hopcoil::greenhouse::pair_mutual {geometry gap t} {
    lassign [hopcoil::geometry::pair $geometry $gap] p n
    set w [dict get $geometry w]
    set m [coupling [dict get $p segments] [dict get $n segments] $w $t]
    set ls [inductance $geometry $t]
    return [dict create m $m ls $ls k [expr {$m / $ls}] differential [expr {2.0 * ($ls - $m)}]]
}
