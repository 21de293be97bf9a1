# Genetic optimiser of spiral geometry

namespace eval hopcoil::genetic {
    namespace export search fitness cumulate pick cross
    variable names {N Z L1 L2 w s}
    variable defaults {-genes {} -fixed {} -square 0 -step 0 -seed 1 -population 50 -generations 150
        -pc 0.3 -pm 0.2 -a 0.05 -draws 100000 -halvings 20 -history 0 -progress {}}
}

proc hopcoil::genetic::fail {message} {
    return -code error -errorcode {HOPCOIL GENETIC} $message
}

# Rank fitness a(1-a)^i of the ranks 0 to count-1
proc hopcoil::genetic::fitness {count a} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$a * pow(1.0 - $a, $i)}]
    }
    return $values
}

# Running sums of a list of fitness values
proc hopcoil::genetic::cumulate {values} {
    set sum 0.0
    set sums {}
    foreach value $values {
        set sum [expr {$sum + $value}]
        lappend sums $sum
    }
    return $sums
}

# Pick the index j with sums(j-1) < r <= sums(j)
proc hopcoil::genetic::pick {sums r} {
    if {![hopcoil::finite $r] || $r <= 0 || $r > [lindex $sums end]} {
        fail "genetic: roulette draw $r lies outside (0, [lindex $sums end]]"
    }
    set j 0
    foreach sum $sums {
        if {$r <= $sum} {
            return $j
        }
        incr j
    }
    return [expr {[llength $sums] - 1}]
}

# Cross two chromosomes arithmetically with weight c
proc hopcoil::genetic::cross {v1 v2 c} {
    set x {}
    set y {}
    foreach a $v1 b $v2 {
        lappend x [expr {$c * $a + (1.0 - $c) * $b}]
        lappend y [expr {$c * $b + (1.0 - $c) * $a}]
    }
    return [list $x $y]
}

# Sort individuals by Q from greatest to least, ties in their order
proc hopcoil::genetic::rank {individuals} {
    set order [lsort -indices -real -decreasing [lmap individual $individuals {dict get $individual q}]]
    return [lmap k $order {lindex $individuals $k}]
}

# Check the options and lay out the free genes
proc hopcoil::genetic::layout {options} {
    variable names
    dict with options {}
    foreach {name low} {-population 2 -generations 1 -draws 1 -halvings 0 -seed 0} {
        set value [dict get $options $name]
        if {![string is entier -strict $value] || $value < $low} {
            fail "genetic: $name must be a whole number of $low or more, not '$value'"
        }
    }
    foreach name {-pc -pm} {
        set value [dict get $options $name]
        if {![hopcoil::finite $value] || $value < 0 || $value > 1} {
            fail "genetic: $name must be a probability from 0 to 1, not '$value'"
        }
    }
    if {![hopcoil::finite ${-a}] || ${-a} <= 0 || ${-a} >= 1} {
        fail "genetic: -a must lie strictly between 0 and 1, not '${-a}'"
    }
    if {![hopcoil::finite ${-step}] || ${-step} < 0} {
        fail "genetic: -step must be a length of 0 or more, not '${-step}'"
    }
    if {${-square} ni {0 1}} {
        fail "genetic: -square must be 0 or 1, not '${-square}'"
    }

    # Sort every gene into free, fixed or tied
    set free {}
    set bounds {}
    foreach {name range} ${-genes} {
        if {$name ni $names || $name eq "Z"} {
            fail "genetic: -genes names '$name', which is none of N L1 L2 w s (Z follows N)"
        }
        if {[llength $range] != 2 || ![hopcoil::finite [lindex $range 0]] || ![hopcoil::finite [lindex $range 1]]
            || [lindex $range 0] >= [lindex $range 1]} {
            fail "genetic: range of $name must be two numbers, low then high, not '$range'"
        }
        dict set bounds $name $range
    }
    foreach {name value} ${-fixed} {
        if {$name ni $names || [dict exists $bounds $name]} {
            fail "genetic: -fixed names '$name', which is not a gene or is free too"
        }
        if {![hopcoil::finite $value]} {
            fail "genetic: fixed $name must be a number, not '$value'"
        }
    }
    if {${-square} && [dict exists $bounds L2]} {
        fail "genetic: L2 follows L1 with -square 1, so it takes no range"
    }
    foreach name $names {
        if {$name eq "Z" || ($name eq "L2" && ${-square})} {
            continue
        }
        if {[dict exists $bounds $name]} {
            lappend free $name
        } elseif {![dict exists ${-fixed} $name]} {
            fail "genetic: gene $name is neither free in -genes nor set in -fixed"
        }
    }
    if {[dict exists ${-fixed} Z]} {
        fail "genetic: Z follows N and can't be fixed"
    }
    if {[dict exists $bounds N]} {
        lassign [dict get $bounds N] low high
        if {$low != round($low) || $high != round($high) || $low < 1} {
            fail "genetic: range of N must hold whole numbers of 1 or more, not '$low $high'"
        }
        set free [linsert $free 1 Z]
        dict set bounds Z [list [expr {4 * $low}] [expr {4 * $high + 3}]]
    } else {
        set N [dict get ${-fixed} N]
        set free [linsert $free 0 Z]
        dict set bounds Z [list [expr {4 * $N}] [expr {4 * $N + 3}]]
    }
    if {[llength $free] == 0} {
        fail "genetic: no gene is free"
    }
    return [dict create free $free bounds $bounds fixed ${-fixed} square ${-square} step ${-step}]
}

# Spell a chromosome out as N Z L1 L2 w s
proc hopcoil::genetic::point {layout genes} {
    set point [dict get $layout fixed]
    foreach name [dict get $layout free] value $genes {
        dict set point $name $value
    }
    if {[dict get $layout square]} {
        dict set point L2 [dict get $point L1]
    }
    return [lmap name {N Z L1 L2 w s} {dict get $point $name}]
}

# Round whole-number genes, and lengths to the step when one is set
proc hopcoil::genetic::repair {layout genes} {
    set step [dict get $layout step]
    set repaired {}
    foreach name [dict get $layout free] value $genes {
        if {$name in {N Z}} {
            lappend repaired [expr {int(round($value))}]
        } elseif {$step > 0} {
            lappend repaired [expr {round($value / $step) * $step}]
        } else {
            lappend repaired $value
        }
    }
    return $repaired
}

# Check a chromosome against its gene ranges and the constraint set
proc hopcoil::genetic::trial {layout constraints genes countVar} {
    upvar $countVar count
    foreach name [dict get $layout free] value $genes {
        lassign [dict get $layout bounds $name] low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            return ""
        }
    }
    set check [hopcoil::constraints::check $constraints {*}[point $layout $genes]]
    incr count [dict get $check modelled]
    if {![dict get $check ok]} {
        return ""
    }
    return [dict create genes $genes q [dict get $check model q] model [dict get $check model] \
        geometry [dict get $check geometry]]
}

# Draw one random chromosome of the search region
#
# Z is drawn among the four counts 4N to 4N+3 of the drawn N, which
# makes the draw uniform over the pairs that form a spiral.
proc hopcoil::genetic::draw {layout stateVar} {
    upvar $stateVar state
    set genes {}
    set N ""
    foreach name [dict get $layout free] {
        lassign [dict get $layout bounds $name] low high
        switch $name {
            N { set N [hopcoil::random::integer state $low $high]; lappend genes $N }
            Z {
                if {$N eq ""} { set N [dict get $layout fixed N] }
                lappend genes [hopcoil::random::integer state [expr {4 * $N}] [expr {4 * $N + 3}]]
            }
            default { lappend genes [expr {$low + [hopcoil::random::uniform state] * ($high - $low)}] }
        }
    }
    return [repair $layout $genes]
}

# Move a chromosome along a random direction until it is feasible
#
# The step starts at the whole span of each gene and is halved after
# each infeasible try. Past the last halving, or once the rounded step
# no longer moves the chromosome, nothing is returned and the caller
# keeps the chromosome unchanged.
proc hopcoil::genetic::mutate {layout constraints genes stateVar countVar halvings} {
    upvar $stateVar state $countVar count
    set direction [lmap name [dict get $layout free] {
        lassign [dict get $layout bounds $name] low high
        expr {(2.0 * [hopcoil::random::uniform state] - 1.0) * ($high - $low)}
    }]
    set step 1.0
    for {set halving 0} {$halving <= $halvings} {incr halving} {
        set child [repair $layout [lmap value $genes delta $direction {expr {$value + $step * $delta}}]]
        if {$child eq $genes} {
            return ""
        }
        set moved [trial $layout $constraints $child count]
        if {$moved ne ""} {
            return $moved
        }
        set step [expr {$step / 2.0}]
    }
    return ""
}

# Search for the spiral of greatest Q by the genetic algorithm
#
# The algorithm is that of section 4 of the reference paper: a
# feasibility-checked start, rank fitness, roulette, arithmetic
# crossover, mutation along a random direction with a shrinking step,
# and the best chromosome kept apart. Pm is the mutation probability.
proc hopcoil::genetic::search {process args} {
    variable defaults
    lassign [hopcoil::constraints::options genetic $defaults $args] mine options
    set constraints [hopcoil::constraints::new genetic $process $mine]
    set layout [layout $options]
    dict with options {}
    set state [hopcoil::random::new ${-seed}]
    set described [hopcoil::constraints::describe $constraints]
    set evaluations 0
    set counts [dict create draws 0 crossings 0 rejected 0 mutations 0 unchanged 0]

    # Draw the start population, each point checked for feasibility
    set population {}
    while {[llength $population] < ${-population}} {
        if {[dict get $counts draws] >= ${-draws}} {
            fail "genetic: only [llength $population] of ${-population} start points met the constraints in ${-draws} draws; constraints: $described"
        }
        dict incr counts draws
        if {${-progress} ne "" && [dict get $counts draws] % 1000 == 0} {
            {*}${-progress} [dict create stage start draws [dict get $counts draws] found [llength $population] \
                wanted ${-population} evaluations $evaluations]
        }
        set individual [trial $layout $constraints [draw $layout state] evaluations]
        if {$individual ne ""} {
            lappend population $individual
        }
    }
    set elite [lindex $population 0]
    set history {}
    set best [list [dict get [lindex [rank $population] 0] q]]
    set spent [list $evaluations]
    if {${-history}} {
        lappend history [lmap individual $population {dict get $individual genes}]
    }
    set sums [cumulate [fitness [expr {${-population} + 1}] ${-a}]]

    for {set generation 1} {$generation <= ${-generations}} {incr generation} {
        # Rank the population with the kept best
        set ranked [rank [linsert $population 0 $elite]]
        set elite [lindex $ranked 0]

        # Select copies by the cumulative roulette
        set population {}
        for {set i 0} {$i < ${-population}} {incr i} {
            set r [expr {[hopcoil::random::uniform state] * [lindex $sums end]}]
            lappend population [lindex $ranked [pick $sums $r]]
        }

        # Cross pairs and keep each feasible child
        for {set i 0} {$i < ${-population}} {incr i} {
            if {[hopcoil::random::uniform state] >= ${-pc}} {
                continue
            }
            set one [hopcoil::random::integer state 0 [expr {${-population} - 1}]]
            set two [hopcoil::random::integer state 0 [expr {${-population} - 1}]]
            set c [hopcoil::random::uniform state]
            set parents [list [lindex $population $one] [lindex $population $two]]
            dict incr counts crossings
            foreach slot [list $one $two] child [cross {*}[lmap parent $parents {dict get $parent genes}] $c] {
                set child [repair $layout $child]
                set known [lsearch -exact [lmap parent $parents {dict get $parent genes}] $child]
                if {$known >= 0} {
                    lset population $slot [lindex $parents $known]
                    continue
                }
                set individual [trial $layout $constraints $child evaluations]
                if {$individual eq ""} {
                    dict incr counts rejected
                } else {
                    lset population $slot $individual
                }
            }
        }

        # Mutate along a random direction, halving the step until feasible
        for {set i 0} {$i < ${-population}} {incr i} {
            if {[hopcoil::random::uniform state] >= ${-pm}} {
                continue
            }
            dict incr counts mutations
            set moved [mutate $layout $constraints [dict get [lindex $population $i] genes] state evaluations ${-halvings}]
            if {$moved eq ""} {
                dict incr counts unchanged
            } else {
                lset population $i $moved
            }
        }

        # Record the best so far
        set leader [lindex [rank [linsert $population 0 $elite]] 0]
        lappend best [dict get $leader q]
        lappend spent $evaluations
        if {${-progress} ne ""} {
            {*}${-progress} [dict create stage generation generation $generation generations ${-generations} \
                q [dict get $leader q] evaluations $evaluations]
        }
        if {${-history}} {
            lappend history [lmap individual $population {dict get $individual genes}]
        }
    }
    set elite [lindex [rank [linsert $population 0 $elite]] 0]

    set result [dict create geometry [dict get $elite geometry] model [dict get $elite model] \
        evaluations $evaluations constraints $described best $best spent $spent layout $layout {*}$counts]
    if {${-history}} {
        dict set result history $history
    }
    return $result
}
