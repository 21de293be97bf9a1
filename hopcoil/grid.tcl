# Brute-force grid over spiral geometry

namespace eval hopcoil::grid {
    namespace export search steps
}

proc hopcoil::grid::fail {message} {
    return -code error -errorcode {HOPCOIL GRID} $message
}

# List low, low + step, ... up to high on a 0.01 um grid
proc hopcoil::grid::steps {low high step} {
    if {$step <= 0 || $high < $low} {
        fail "grid: bad range from $low to $high in steps of $step"
    }
    set values {}
    set count [expr {int(floor(($high - $low) / $step + 1e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {round(($low + $i * $step) * 100.0) / 100.0}]
    }
    return $values
}

# Search every grid point for the best Q at the target inductance
#
# Square spirals (L1 = L2) are searched, with Z = 4N plus each offset
# in -segments. A point is feasible when it meets every constraint of
# the set. Points past the side, width or spacing limit are not
# counted; every other point is, and those that reach the Greenhouse
# sum count as model evaluations.
proc hopcoil::grid::search {process args} {
    lassign [hopcoil::constraints::options grid \
        {-turns {1 2 3 4 5 6} -segments {0} -sides {} -widths {} -spaces {} -progress {}} $args] mine options
    set constraints [hopcoil::constraints::new grid $process $mine]
    dict with options {}
    foreach name {-turns -segments -sides -widths -spaces} {
        foreach value [dict get $options $name] {
            if {![hopcoil::finite $value]} {
                fail "grid: $name holds '$value', which is not a number"
            }
        }
    }
    set max_side [dict get $constraints max_side]
    set min_width [dict get $constraints min_width]
    set min_space [dict get $constraints min_space]

    set evaluated 0
    set modelled 0
    set feasible 0
    set best {}
    foreach N ${-turns} {
        foreach offset ${-segments} {
            set Z [expr {4 * $N + $offset}]
            foreach w ${-widths} {
                if {$w < $min_width - 1e-9} { continue }
                foreach s ${-spaces} {
                    if {$s < $min_space - 1e-9} { continue }
                    if {${-progress} ne ""} {
                        {*}${-progress} [dict create stage grid N $N Z $Z w $w s $s evaluated $evaluated \
                            q [expr {$best eq "" ? "none" : [dict get $best model q]}]]
                    }
                    foreach side ${-sides} {
                        if {$side > $max_side + 1e-9} { continue }
                        incr evaluated
                        set point [hopcoil::constraints::check $constraints $N $Z $side $side $w $s]
                        incr modelled [dict get $point modelled]
                        if {![dict get $point ok]} {
                            continue
                        }
                        incr feasible
                        if {$best eq "" || [dict get $point model q] > [dict get $best model q]} {
                            set best [dict create geometry [dict get $point geometry] model [dict get $point model]]
                        }
                    }
                }
            }
        }
    }
    set described [hopcoil::constraints::describe $constraints]
    if {$best eq ""} {
        fail "grid: no feasible point in $evaluated grid points under the constraints $described"
    }
    dict set best evaluated $evaluated
    dict set best evaluations $modelled
    dict set best feasible $feasible
    dict set best constraints $described
    return $best
}
