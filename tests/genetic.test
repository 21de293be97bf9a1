# Tests of the genetic optimiser
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch genetic]
set paper [dict get [hopcoil::stack::load [file join $root tests cases paper.stack]] process]
set fixed_case {-freq 1.6e9 -inductance 8e-9 -max_side 400 -genes {N {1 10} L1 {100 400}}
    -fixed {w 15 s 5} -square 1}
set free_case {-freq 1.6e9 -inductance 8e-9 -max_side 400 -min_width 1 -min_space 1 -draws 400000
    -genes {N {1 10} L1 {100 400} L2 {100 400} w {1 30} s {1 10}}}

# Run a search and return the status, error code and message
proc attempt {search args} {
    set status [catch {$search $::paper {*}$args} result]
    if {$status == 0} {
        return [list 0 {} {}]
    }
    return [list $status [lrange $::errorCode 0 1] $result]
}

# Check one individual by hand against every constraint of a case
proc breaks {N Z L1 L2 w s limits} {
    dict with limits {}
    set broken {}
    if {$N != round($N) || $Z != round($Z)} { lappend broken "N or Z not whole" }
    if {$L1 > 400 + 1e-9 || $L2 > 400 + 1e-9} { lappend broken "side over 400 um" }
    if {$w < $min_w - 1e-9 || $s < $min_s - 1e-9} { lappend broken "width or spacing under the rule" }
    if {[catch {hopcoil::geometry::spiral $N $Z $L1 $L2 $w $s} geometry]} {
        return [lappend broken $geometry]
    }
    set model [hopcoil::model::evaluate $geometry $::paper 1.6e9]
    if {abs([dict get $model ls] / 8e-9 - 1.0) > 0.02} { lappend broken "Ls [dict get $model ls]" }
    foreach {name limit} $bounds {
        if {[dict get $model $name] > $limit} { lappend broken "$name [dict get $model $name] over $limit" }
    }
    return $broken
}

puts "genetic: seeded random source"

# Take the first words of splitmix64 for seed 1234567
#
# The reference words come from the C form of splitmix64 (state +=
# 0x9e3779b97f4a7c15 and the two multiply-xorshift steps), built with
# gcc and run on this machine for seed 1234567.
test genetic-random-reference "splitmix64 words for seed 1234567" -body {
    set state [hopcoil::random::new 1234567]
    lmap i {1 2 3 4 5} {hopcoil::random::word state}
} -result {6457827717110365317 3203168211198807973 9817491932198370423 4593380528125082431 16408922859458223821}

test genetic-random-uniform "uniform draws lie inside (0, 1) with mean near 1/2" -body {
    set state [hopcoil::random::new 7]
    set draws [lmap i [lrepeat 20000 0] {hopcoil::random::uniform state}]
    set mean [expr {[tcl::mathop::+ {*}$draws] / 20000.0}]
    list [expr {[tcl::mathfunc::min {*}$draws] > 0}] [expr {[tcl::mathfunc::max {*}$draws] < 1}] \
        [expr {abs($mean - 0.5) < 0.01}]
} -result {1 1 1}

test genetic-random-integer "whole draws cover both ends of the range and no more" -body {
    set state [hopcoil::random::new 3]
    set seen [lsort -unique -integer [lmap i [lrepeat 2000 0] {hopcoil::random::integer state 4 7}]]
} -result {4 5 6 7}

test genetic-random-same-seed "one seed gives one sequence" -body {
    set one [hopcoil::random::new 42]
    set two [hopcoil::random::new 42]
    expr {[lmap i {1 2 3} {hopcoil::random::word one}] eq [lmap i {1 2 3} {hopcoil::random::word two}]}
} -result 1

foreach seed {-1 abc 1.5} {
    test genetic-random-bad-seed-$seed "seed '$seed' fails" -body {
        list [catch {hopcoil::random::new $seed} message] [lrange $::errorCode 0 1] $message
    } -match glob -result {1 {HOPCOIL RANDOM} {*seed must be a whole number*}}
}
test genetic-random-empty-range "an empty whole range fails" -body {
    set state [hopcoil::random::new 1]
    list [catch {hopcoil::random::integer state 5 4} message] $message
} -match glob -result {1 {*empty range*}}

puts "genetic: rank fitness, roulette and crossover on hand-made cases"

# Work out a(1-a)^i by hand for a = 0.05: 0.05, 0.0475, 0.045125, 0.04286875
test genetic-fitness-hand "rank fitness for a = 0.05" -body {
    lmap value [hopcoil::genetic::fitness 4 0.05] want {0.05 0.0475 0.045125 0.04286875} {
        near $value $want 1e-12
    }
} -result {ok ok ok ok}
test genetic-fitness-falls "fitness falls with rank" -body {
    set values [hopcoil::genetic::fitness 51 0.05]
    set falls 1
    for {set i 1} {$i < 51} {incr i} {
        if {[lindex $values $i] >= [lindex $values [expr {$i - 1}]]} { set falls 0 }
    }
    set falls
} -result 1

# Rank two individuals of unequal Q given in both orders
foreach order {{3.0 5.0} {5.0 3.0}} {
    test genetic-rank-[join $order -] "greater Q ranks first with Q in the order $order" -body {
        set ranked [hopcoil::genetic::rank [lmap q $order {dict create q $q genes $q}]]
        lmap individual $ranked {dict get $individual q}
    } -result {5.0 3.0}
}
test genetic-rank-tie "equal Q keep their order" -body {
    set ranked [hopcoil::genetic::rank [list {q 2.0 genes a} {q 2.0 genes b} {q 1.0 genes c}]]
    lmap individual $ranked {dict get $individual genes}
} -result {a b c}

# Build the wheel of weights 0.5, 0.25 and 0.125 by hand: sums 0.5, 0.75, 0.875
set sums [hopcoil::genetic::cumulate {0.5 0.25 0.125}]
test genetic-cumulate-hand "running sums of the weights" -body {
    lmap value $sums want {0.5 0.75 0.875} {near $value $want 1e-12}
} -result {ok ok ok}
foreach {r want} {0.1 0 0.5 0 0.5000001 1 0.75 1 0.7500001 2 0.875 2} {
    test genetic-pick-$r "a draw of $r picks slot $want" -body {
        hopcoil::genetic::pick $sums $r
    } -result $want
}
foreach r {0 -0.1 0.8750001 abc} {
    test genetic-pick-outside-$r "a draw of $r outside the wheel fails" -body {
        list [catch {hopcoil::genetic::pick $sums $r} message] [lrange $::errorCode 0 1]
    } -result {1 {HOPCOIL GENETIC}}
}

# Spin the wheel many times and compare shares with the weights
test genetic-roulette-shares "each slot is picked in proportion to its weight" -body {
    set state [hopcoil::random::new 11]
    set counts {0 0 0}
    for {set i 0} {$i < 20000} {incr i} {
        set j [hopcoil::genetic::pick $sums [expr {[hopcoil::random::uniform state] * 0.875}]]
        lset counts $j [expr {[lindex $counts $j] + 1}]
    }
    lmap count $counts share {0.571428 0.285714 0.142857} {
        expr {abs($count / 20000.0 - $share) < 0.01}
    }
} -result {1 1 1}

# Cross (4, 16, 200, 10) and (6, 24, 300, 20) with C = 0.25 by hand:
# X = 0.25 v1 + 0.75 v2 = (5.5, 22, 275, 17.5), Y = 0.25 v2 + 0.75 v1 = (4.5, 18, 225, 12.5)
set v1 {4 16 200 10}
set v2 {6 24 300 20}
test genetic-cross-hand "arithmetic crossover of two parents" -body {
    lassign [hopcoil::genetic::cross $v1 $v2 0.25] x y
    list [lmap value $x want {5.5 22 275 17.5} {near $value $want 1e-12}] \
        [lmap value $y want {4.5 18 225 12.5} {near $value $want 1e-12}]
} -result {{ok ok ok ok} {ok ok ok ok}}
test genetic-cross-swapped "swapped parents swap the children" -body {
    lassign [hopcoil::genetic::cross $v1 $v2 0.25] x y
    lassign [hopcoil::genetic::cross $v2 $v1 0.25] x2 y2
    list [expr {$x2 eq $y}] [expr {$y2 eq $x}]
} -result {1 1}
test genetic-cross-sum "children keep the parents' sum" -body {
    lassign [hopcoil::genetic::cross $v1 $v2 0.37] x y
    lmap a $x b $y c $v1 d $v2 {near [expr {$a + $b}] [expr {$c + $d}] 1e-12}
} -result {ok ok ok ok}

# Round whole-number genes and lengths to the step
test genetic-repair "N and Z are rounded, lengths go to the step" -body {
    set layout [hopcoil::genetic::layout [dict merge $hopcoil::genetic::defaults \
        [dict create -genes {N {1 6} L1 {100 250} w {1.6 40}} -fixed {s 1.6} -square 1 -step 0.01]]]
    list [dict get $layout free] [hopcoil::genetic::repair $layout {4.5 17.4 230.004 13.567}]
} -result {{N Z L1 w} {5 17 230.0 13.57}}

puts "genetic: each constraint at and just past its limit"

# Take the elements of one feasible point of the fixed case
set probe [hopcoil::model::evaluate [hopcoil::geometry::spiral 4 18 347 347 15 5] $paper 1.6e9]
set base {-freq 1.6e9 -inductance 8e-9 -max_side 400}
foreach name {rs cs csi cox rsi} {
    foreach {label factor ok} {at 1.001 1 past 0.999 0} {
        test constraints-bound-$name-$label "bound on $name [expr {$ok ? "just above" : "just below"}] its value" -body {
            set set [hopcoil::constraints::new genetic $paper [concat $base \
                [list -bounds [list $name [expr {[dict get $probe $name] * $factor}]]]]]
            set check [hopcoil::constraints::check $set 4 18 347 347 15 5]
            list [dict get $check ok] [expr {$ok || [string match "*over its bound*" [dict get $check reason]]}]
        } -result [list $ok 1]
    }
}

# Put one side past the largest side, in both orders
foreach {L1 L2 ok} {347 347 1 347.01 347 0 347 347.01 0} {
    test constraints-side-$L1-$L2 "sides $L1 x $L2 against a largest side of 347 um" -body {
        set set [hopcoil::constraints::new genetic $paper {-freq 1.6e9 -inductance 8e-9 -tolerance 0.1 -max_side 347}]
        dict get [hopcoil::constraints::check $set 4 18 $L1 $L2 15 5] ok
    } -result $ok
}

# Hold the width and spacing rules at and just past the drawn values
foreach {rule value ok} {-min_width 15 1 -min_width 15.01 0 -min_space 5 1 -min_space 5.01 0} {
    test constraints-rule$rule-$value "rule $rule = $value against w = 15, s = 5" -body {
        set set [hopcoil::constraints::new genetic $paper [concat $base [list $rule $value]]]
        dict get [hopcoil::constraints::check $set 4 18 347 347 15 5] ok
    } -result $ok
}

# Set the target so that the point lies 1.9% and 2.1% from it on each side
foreach {name ratio ok} {above-2.1 1.021 0 above-1.9 1.019 1 below-2.1 0.979 0 below-1.9 0.981 1} {
    test constraints-inductance-$name "point with L/target = $ratio" -body {
        set set [hopcoil::constraints::new genetic $paper \
            [list -freq 1.6e9 -inductance [expr {[dict get $probe ls] / $ratio}] -max_side 400]]
        dict get [hopcoil::constraints::check $set 4 18 347 347 15 5] ok
    } -result $ok
}

puts "genetic: mutation with a bounded count of halvings"

# Mutate a feasible point of the fixed case with and without room to halve
set layout [hopcoil::genetic::layout [dict merge $hopcoil::genetic::defaults \
    [dict create -genes {N {1 10} L1 {100 400}} -fixed {w 15 s 5} -square 1]]]
set constraints [hopcoil::constraints::new genetic $paper {-freq 1.6e9 -inductance 8e-9 -max_side 400}]
set parent {4 18 347}
test genetic-mutate-parent "the parent of the mutation cases is feasible" -body {
    set count 0
    expr {[hopcoil::genetic::trial $layout $constraints $parent count] ne ""}
} -result 1
test genetic-mutate-no-halving "a mutation with no halving left returns nothing" -body {
    set state [hopcoil::random::new 5]
    set count 0
    set moved [hopcoil::genetic::mutate $layout $constraints $parent state count 0]
    list $moved $count
} -match glob -result {{} [01]}
test genetic-mutate-halving "a mutation with halvings finds a feasible point nearby" -body {
    set state [hopcoil::random::new 5]
    set count 0
    set moved [hopcoil::genetic::mutate $layout $constraints $parent state count 30]
    set genes [dict get $moved genes]
    lassign $genes N Z L1
    list [breaks $N $Z $L1 $L1 15 5 {min_w 15 min_s 5 bounds {}}] [expr {$genes ne $parent}]
} -result {{} 1}

puts "genetic: Pc and Pm each drive their own operator"

# Turn each probability off in turn over a few generations
test genetic-pm-drives-mutation "Pm = 0 mutates nothing while crossover goes on" -body {
    set run [hopcoil::genetic::search $paper {*}$fixed_case -generations 4 -pm 0]
    list [dict get $run mutations] [expr {[dict get $run crossings] > 0}]
} -result {0 1}
test genetic-pc-drives-crossover "Pc = 0 crosses nothing while mutation goes on" -body {
    set run [hopcoil::genetic::search $paper {*}$fixed_case -generations 4 -pc 0]
    list [dict get $run crossings] [expr {[dict get $run mutations] > 0}]
} -result {0 1}

puts "genetic: full run of the fixed case at 1.6 GHz"

# Count Greenhouse sums behind the optimiser's back
rename hopcoil::greenhouse::inductance hopcoil::greenhouse::counted_inductance
set ::greenhouse_calls 0
proc hopcoil::greenhouse::inductance {args} {
    incr ::greenhouse_calls
    return [hopcoil::greenhouse::counted_inductance {*}$args]
}
set started [clock milliseconds]
set full [hopcoil::genetic::search $paper {*}$fixed_case -history 1]
set calls $::greenhouse_calls
rename hopcoil::greenhouse::inductance {}
rename hopcoil::greenhouse::counted_inductance hopcoil::greenhouse::inductance
puts [format "  Q %.5f after %d evaluations in %.1f s" [dict get $full model q] [dict get $full evaluations] \
    [expr {([clock milliseconds] - $started) / 1000.0}]]

test genetic-evaluations-counted "reported evaluations equal the Greenhouse sums run" -body {
    expr {[dict get $full evaluations] == $calls}
} -result 1
test genetic-spent-counts "evaluations spent never fall and end at the reported total" -body {
    set spent [dict get $full spent]
    set falls 0
    for {set g 1} {$g < [llength $spent]} {incr g} {
        if {[lindex $spent $g] < [lindex $spent [expr {$g - 1}]]} { incr falls }
    }
    list $falls [expr {[lindex $spent end] == [dict get $full evaluations]}]
} -result {0 1}
test genetic-history-length "history holds the start and every generation" -body {
    list [llength [dict get $full history]] [llength [dict get $full best]] [llength [dict get $full spent]] \
        [lsort -unique [lmap generation [dict get $full history] {llength $generation}]]
} -result {151 151 151 50}

# Check the best on every generation against the one before it
test genetic-best-never-falls "best Q never falls from one generation to the next" -body {
    set falls {}
    set best [dict get $full best]
    for {set g 1} {$g < [llength $best]} {incr g} {
        if {[lindex $best $g] < [lindex $best [expr {$g - 1}]]} {
            lappend falls "generation $g: [lindex $best $g] after [lindex $best [expr {$g - 1}]]"
        }
    }
    set falls
} -result {}

test genetic-fixed-every-individual "every individual of every generation meets every constraint" -body {
    set broken {}
    set g 0
    foreach generation [dict get $full history] {
        foreach genes $generation {
            lassign $genes N Z L1
            set why [breaks $N $Z $L1 $L1 15 5 {min_w 15 min_s 5 bounds {}}]
            if {$why ne ""} { lappend broken "generation $g, $genes: $why" }
        }
        incr g
    }
    lrange $broken 0 4
} -result {}

test genetic-best-is-best "the best of each generation is at least every individual's Q" -body {
    set over {}
    foreach generation [lrange [dict get $full history] 1 end] best [lrange [dict get $full best] 1 end] {
        foreach genes $generation {
            lassign $genes N Z L1
            set q [dict get [hopcoil::model::evaluate [hopcoil::geometry::spiral $N $Z $L1 $L1 15 5] $paper 1.6e9] q]
            if {$q > $best + 1e-12} { lappend over "$genes: $q over $best" }
        }
    }
    lrange $over 0 4
} -result {}

# Run the same seed again without history
test genetic-same-seed "two runs with one seed agree to the last digit" -body {
    set again [hopcoil::genetic::search $paper {*}$fixed_case]
    list [expr {[dict get $again geometry] eq [dict get $full geometry]}] \
        [expr {[dict get $again model] eq [dict get $full model]}] \
        [expr {[dict get $again best] eq [dict get $full best]}] \
        [expr {[dict get $again evaluations] == [dict get $full evaluations]}]
} -result {1 1 1 1}
test genetic-other-seed "another seed draws another start" -body {
    set other [hopcoil::genetic::search $paper {*}$fixed_case -seed 2 -generations 1]
    expr {[dict get $other draws] != [dict get $full draws]}
} -result 1

puts "genetic: full run of the free case with the element bounds of section 4"

set free [hopcoil::genetic::search $paper {*}$free_case -bounds [hopcoil::constraints::paper_bounds] -history 1]
puts [format "  Q %.5f after %d evaluations" [dict get $free model q] [dict get $free evaluations]]
test genetic-free-every-individual "every individual of the free case meets every constraint and bound" -body {
    set broken {}
    set g 0
    foreach generation [dict get $free history] {
        foreach genes $generation {
            set why [breaks {*}$genes [list min_w 1 min_s 1 bounds [hopcoil::constraints::paper_bounds]]]
            if {$why ne ""} { lappend broken "generation $g, $genes: $why" }
        }
        incr g
    }
    lrange $broken 0 4
} -result {}
test genetic-free-best-never-falls "best Q of the free case never falls" -body {
    set best [dict get $free best]
    set falls 0
    for {set g 1} {$g < [llength $best]} {incr g} {
        if {[lindex $best $g] < [lindex $best [expr {$g - 1}]]} { incr falls }
    }
    set falls
} -result 0

puts "genetic: constraint sets that no point meets, and bounded starts"

# Switch on the section 4 bounds in the fixed 8 nH case
set bounded [concat $fixed_case [list -bounds [hopcoil::constraints::paper_bounds] -draws 3000]]
test genetic-infeasible "the fixed case with the section 4 bounds fails naming the constraints" -body {
    attempt hopcoil::genetic::search {*}$bounded
} -match glob -result {1 {HOPCOIL GENETIC} {*only 0 of 50 start points met the constraints in 3000 draws; constraints: L = 8 nH +/- 2.0%, side <= 400 um*Rs <= 15 ohm, Cs <= 30 fF, CSi <= 80 fF, Cox <= 180 fF, RSi <= 500 ohm}}
test grid-infeasible-bounds "the grid fails on the same constraint set" -body {
    attempt hopcoil::grid::search -freq 1.6e9 -inductance 8e-9 -max_side 400 -turns {1 2 3 4 5 6 7 8 9 10} \
        -segments {0 1 2 3} -sides [hopcoil::grid::steps 100 400 5] -widths 15 -spaces 5 \
        -bounds [hopcoil::constraints::paper_bounds]
} -match glob -result {1 {HOPCOIL GRID} {*no feasible point*L = 8 nH +/- 2.0%, side <= 400 um*Cox <= 180 fF, RSi <= 500 ohm}}
test genetic-draws-bound "a start that reaches its count of draws fails" -body {
    attempt hopcoil::genetic::search {*}$fixed_case -draws 20
} -match glob -result {1 {HOPCOIL GENETIC} {*start points met the constraints in 20 draws*}}

puts "genetic: garbled options"

foreach {name value} {-population abc -population 1 -generations 0 -pc 1.5 -pm -0.1 -a 1 -seed -3
        -draws 0 -halvings x -step -1 -square 2 -genes {Z {4 8}} -genes {L1 {400 100}} -genes {w {1 x}}
        -fixed {w abc}} {
    test genetic-option-[string trimleft $name -]-[string map {" " _} $value] "option $name '$value' fails" -body {
        lrange [attempt hopcoil::genetic::search {*}$fixed_case $name $value] 0 1
    } -result {1 {HOPCOIL GENETIC}}
}
foreach {name value} {-freq abc -inductance -8e-9 -tolerance 1 -max_side 0 -bounds {rs} -bounds {ls 1}} {
    test genetic-constraint-[string trimleft $name -]-[string map {" " _} $value] "constraint $name '$value' fails" -body {
        lrange [attempt hopcoil::genetic::search {*}$fixed_case $name $value] 0 1
    } -result {1 {HOPCOIL GENETIC}}
    test grid-constraint-[string trimleft $name -]-[string map {" " _} $value] "grid constraint $name '$value' fails" -body {
        lrange [attempt hopcoil::grid::search -freq 1.6e9 -inductance 8e-9 -max_side 400 -turns 4 -sides 350 \
            -widths 15 -spaces 5 $name $value] 0 1
    } -result {1 {HOPCOIL GRID}}
}
test genetic-unknown-option "an unknown option fails naming it" -body {
    attempt hopcoil::genetic::search {*}$fixed_case -generation 10
} -match glob -result {1 {HOPCOIL GENETIC} {*unknown option '-generation'*}}
test grid-unknown-option "the grid fails on an unknown option" -body {
    attempt hopcoil::grid::search -inductance 8e-9 -max_side 400 -turns 4 -sides 350 -widths 15 -spaces 5 -side 3
} -match glob -result {1 {HOPCOIL GRID} {*unknown option '-side'*}}
test grid-garbled-axis "a grid axis that is not a number fails" -body {
    attempt hopcoil::grid::search -inductance 8e-9 -max_side 400 -turns 4x -sides 350 -widths 15 -spaces 5
} -match glob -result {1 {HOPCOIL GRID} {*-turns holds '4x'*}}

puts "genetic: command line"

# Stop on the infeasible constraint set, with either search
foreach method {genetic grid} {
    test genetic-cli-infeasible-$method "spiral -method $method exits non-zero on the bounded fixed case" -body {
        set out [file join $work infeasible_$method.tcl]
        lassign [hopcoil_run spiral -method $method -stack [file join $root tests cases paper.stack] \
            -freq 1.6e9 -inductance 8e-9 -max-side 400 -width 15 -space 5 -square 1 -bounds paper \
            -turns {1 2 3 4 5 6 7 8 9 10} -segments {0 1 2 3} -side-step 5 -draws 3000 -out $out] status output
        list $status [string match "*constraints*Cox <= 180 fF, RSi <= 500 ohm*" $output] [file exists $out]
    } -result {1 1 0}
    test genetic-cli-garbled-$method "spiral -method $method exits non-zero on a garbled option" -body {
        lassign [hopcoil_run spiral -method $method -inductance 4e-9 -max-side 250x] status output
        list [expr {$status != 0}] [string match "*-max-side must be a positive number, not '250x'*" $output]
    } -result {1 1}
}
test genetic-cli-garbled-population "spiral exits non-zero on a garbled population" -body {
    lassign [hopcoil_run spiral -inductance 4e-9 -max-side 250 -population many] status output
    list [expr {$status != 0}] [string match "*-population must be a whole number*" $output]
} -result {1 1}
test genetic-cli-bad-method "spiral exits non-zero on an unknown method" -body {
    lassign [hopcoil_run spiral -inductance 4e-9 -max-side 250 -method anneal] status output
    list [expr {$status != 0}] [string match "*-method must be genetic or grid*" $output]
} -result {1 1}

cleanupTests
