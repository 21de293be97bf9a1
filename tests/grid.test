# Tests of the grid search
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch grid]
set process [hopcoil::stack::corner [hopcoil::stack::read]]

# Evaluate one square spiral of whole turns at 2.4 GHz
proc evaluate {N side w s} {
    set geometry [hopcoil::geometry::spiral $N [expr {4 * $N}] $side $side $w $s]
    return [hopcoil::model::evaluate $geometry $::process 2.4e9]
}

# Search a grid and return the status, error code and best point
proc attempt {args} {
    set status [catch {hopcoil::grid::search $::process -freq 2.4e9 {*}$args} result]
    if {$status != 0} {
        return [list $status [lrange $::errorCode 0 1] $result]
    }
    set geometry [dict get $result geometry]
    return [list 0 [dict get $geometry N] {*}[lmap key {L1 w s} {format %g [dict get $geometry $key]}]]
}

puts "grid: best point of a small grid"

# Search 3 and 4 turns, two widths, two spacings and three sides
set grid {-turns {3 4} -sides {200 220 240} -widths {8 12} -spaces {1.6 3.2}}
set best [hopcoil::grid::search $process -freq 2.4e9 -inductance 4e-9 -tolerance 0.15 -max_side 240 {*}$grid]

# Evaluate the same points one by one
set mine {}
set count 0
set feasible 0
foreach N {3 4} {
    foreach side {200 220 240} {
        foreach w {8 12} {
            foreach s {1.6 3.2} {
                incr count
                set model [evaluate $N $side $w $s]
                if {abs([dict get $model ls] / 4e-9 - 1.0) > 0.15} {
                    continue
                }
                incr feasible
                if {$mine eq "" || [dict get $model q] > [lindex $mine 4]} {
                    set mine [list $N $side $w $s [dict get $model q]]
                }
            }
        }
    }
}
puts "  own pick: N, side, w, s, Q = $mine of $feasible feasible points"

test grid-best-point "grid picks the point of greatest Q" -body {
    set geometry [dict get $best geometry]
    list [dict get $geometry N] [dict get $geometry L1] [dict get $geometry w] [dict get $geometry s] \
        [near [dict get $best model q] [lindex $mine 4] 1e-12]
} -result [list {*}[lrange $mine 0 3] ok]
test grid-counts "grid counts evaluated and feasible points" -body {
    list [dict get $best evaluated] [dict get $best feasible]
} -result [list $count $feasible]

# Offer two feasible points of unequal Q in both orders
set q228 [dict get [evaluate 4 228 13.6 1.6] q]
set q232 [dict get [evaluate 4 232 13.6 1.6] q]
set greater [expr {$q228 > $q232 ? 228 : 232}]
puts [format "  Q at 228 um %.4f, at 232 um %.4f" $q228 $q232]
test grid-unequal-q "the two points differ in Q" -body {
    expr {abs($q228 - $q232) > 0.01}
} -result 1
foreach order {{228 232} {232 228}} {
    test grid-greater-q-[join $order -] "greater Q wins with sides in the order $order" -body {
        lindex [attempt -inductance 4e-9 -tolerance 0.05 -max_side 232 -turns 4 -sides $order \
            -widths 13.6 -spaces 1.6] 2
    } -result $greater
}

puts "grid: limits of each constraint"

# Set the target so that one point lies 1.9% and 2.1% from it on each side
set ls0 [dict get [evaluate 4 230 13.6 1.6] ls]
set one {-max_side 230 -turns 4 -sides 230 -widths 13.6 -spaces 1.6}
foreach {name ratio status} {above-2.1 1.021 1 above-1.9 1.019 0 below-2.1 0.979 1 below-1.9 0.981 0} {
    test grid-inductance-$name "point with L/target = $ratio" -body {
        lindex [attempt -inductance [expr {$ls0 / $ratio}] {*}$one] 0
    } -result $status
}

# Hold the side, width and spacing at their limits and just past them
test grid-side-at-limit "side equal to the largest side is kept" -body {
    attempt -inductance $ls0 -max_side 230 -turns 4 -sides 230 -widths 13.6 -spaces 1.6
} -result {0 4 230 13.6 1.6}
test grid-side-past-limit "side 0.01 um over the largest side is dropped" -body {
    lindex [attempt -inductance $ls0 -max_side 229.99 -turns 4 -sides 230 -widths 13.6 -spaces 1.6] 0
} -result 1
test grid-width-at-limit "width equal to the rule is kept" -body {
    lindex [attempt -inductance $ls0 {*}$one -min_width 13.6] 0
} -result 0
test grid-width-past-limit "width 0.01 um under the rule is dropped" -body {
    lindex [attempt -inductance $ls0 {*}$one -min_width 13.61] 0
} -result 1
test grid-space-at-limit "spacing equal to the rule is kept" -body {
    lindex [attempt -inductance $ls0 {*}$one -min_space 1.6] 0
} -result 0
test grid-space-past-limit "spacing 0.01 um under the rule is dropped" -body {
    lindex [attempt -inductance $ls0 {*}$one -min_space 1.61] 0
} -result 1

# Skip a side that does not fit the turns
test grid-skips-unfit "a point that does not fit is skipped" -body {
    set result [hopcoil::grid::search $process -inductance $ls0 -max_side 230 -turns 4 -sides {100 230} \
        -widths 13.6 -spaces 1.6]
    list [format %g [dict get $result geometry L1]] [dict get $result evaluated] [dict get $result feasible]
} -result {230 2 1}

puts "grid: infeasible targets and ranges"

# Refuse 40 nH in a 100 um side, naming the constraints
test grid-infeasible "40 nH in 100 um fails naming the constraints" -body {
    attempt -inductance 40e-9 -max_side 100 -turns {1 2 3 4 5 6} -sides 100 -widths {1.6 2.6} -spaces 1.6 \
        -min_width 1.6 -min_space 1.6
} -match glob -result {1 {HOPCOIL GRID} {*no feasible point*L = 40 nH +/- 2*%, side <= 100 um, w >= 1.6 um, s >= 1.6 um*}}
test grid-no-target "a search without a target fails" -body {
    attempt -max_side 100 -sides 100 -widths 2 -spaces 2
} -match glob -result {1 {HOPCOIL GRID} {*-inductance is required*}}

# List grid steps up to and including the end
test grid-steps "steps include the end" -body {
    list [hopcoil::grid::steps 100 104 2] [hopcoil::grid::steps 1.6 4 0.8] [hopcoil::grid::steps 100 103.99 2]
} -result {{100.0 102.0 104.0} {1.6 2.4 3.2 4.0} {100.0 102.0}}
test grid-steps-zero "a zero step fails" -body {
    list [catch {hopcoil::grid::steps 100 104 0} message] $message
} -match glob -result {1 {*bad range*}}
test grid-steps-reversed "a range that runs backwards fails" -body {
    list [catch {hopcoil::grid::steps 104 100 2} message] $message
} -match glob -result {1 {*bad range*}}

puts "grid: command line"

# Size a spiral on a tiny grid from the command line
set sizes [file join $work sizes.tcl]
set tiny {-inductance 4e-9 -max-side 232 -min-side 228 -side-step 2 -turns 4 -max-width 14 -max-space 2.4}
lassign [hopcoil_run spiral -method grid {*}$tiny -out $sizes] status output
test grid-cli-spiral "spiral writes a size file and exits 0" -body {
    list $status [file exists $sizes] [string match "*wrote $sizes*" $output]
} -result {0 1 1}
test grid-cli-spiral-sizes "size file holds a feasible spiral" -body {
    set read_back [hopcoil::sizes::read $sizes]
    set spiral [dict get $read_back spiral]
    list [dict get $spiral N] [expr {[dict get $spiral L1] >= 228 && [dict get $spiral L1] <= 232}] \
        [expr {[dict get $spiral w] >= 1.6 && [dict get $spiral s] >= 1.6}] \
        [expr {abs([dict get $spiral ls_nh] / 4.0 - 1.0) <= 0.02}]
} -result {4 1 1 1}
test grid-cli-spiral-best "size file holds the grid's best point and its Q" -body {
    set spiral [dict get [hopcoil::sizes::read $sizes] spiral]
    set rules [dict get [hopcoil::stack::read] rules]
    set result [hopcoil::grid::search $process -freq 2.4e9 -inductance 4e-9 -max_side 232 -turns 4 \
        -sides [hopcoil::grid::steps 228 232 2] \
        -widths [hopcoil::grid::steps [dict get $rules m5_width_um] 14 1] \
        -spaces [hopcoil::grid::steps [dict get $rules m5_space_um] 2.4 0.8] \
        -min_width [dict get $rules m5_width_um] -min_space [dict get $rules m5_space_um]]
    set geometry [dict get $result geometry]
    list [expr {[dict get $spiral L1] == [dict get $geometry L1]}] [expr {[dict get $spiral w] == [dict get $geometry w]}] \
        [expr {[dict get $spiral s] == [dict get $geometry s]}] [near [dict get $spiral q] [dict get $result model q] 1e-5]
} -result {1 1 1 ok}

# Exit non-zero on an infeasible target and write nothing
set refused [file join $work refused.tcl]
test grid-cli-infeasible "spiral exits non-zero on 40 nH in 100 um" -body {
    lassign [hopcoil_run spiral -method grid -inductance 40e-9 -max-side 100 -min-side 100 -max-width 10 -out $refused] status output
    list $status [string match "*no feasible point*L = 40 nH*side <= 100 um*" $output] [file exists $refused]
} -result {1 1 0}

puts "grid: segment counts beyond whole turns"

# Search Z = 16 to 19 at one size and compare with each point's own Q; Z = 17 is refused
test grid-segments "the grid searches every segment offset and keeps the best" -body {
    set mine {}
    foreach Z {16 18 19} {
        set geometry [hopcoil::geometry::spiral 4 $Z 230 230 13.6 1.6]
        set q [dict get [hopcoil::model::evaluate $geometry $process 2.4e9] q]
        if {$mine eq "" || $q > [lindex $mine 1]} { set mine [list $Z $q] }
    }
    set result [hopcoil::grid::search $process -inductance 4.3e-9 -tolerance 0.2 -max_side 230 -turns 4 \
        -segments {0 1 2 3} -sides 230 -widths 13.6 -spaces 1.6]
    list [dict get $result evaluated] [dict get $result geometry Z] [lindex $mine 0] \
        [near [dict get $result model q] [lindex $mine 1] 1e-12]
} -match glob -result {4 * * ok}
test grid-segments-same-z "the grid's Z is the one of greatest Q" -body {
    set result [hopcoil::grid::search $process -inductance 4.3e-9 -tolerance 0.2 -max_side 230 -turns 4 \
        -segments {3 2 1 0} -sides 230 -widths 13.6 -spaces 1.6]
    expr {[dict get $result geometry Z] == [lindex $mine 0]}
} -result 1

# Count model evaluations apart from points that do not fit
test grid-evaluations "only points that fit reach the Greenhouse sum" -body {
    set result [hopcoil::grid::search $process -inductance $ls0 -max_side 230 -turns 4 -sides {100 230} \
        -widths 13.6 -spaces 1.6]
    list [dict get $result evaluated] [dict get $result evaluations]
} -result {2 1}

cleanupTests
