# Tests of the mutual inductance of two spirals
source [file join [file dirname [file normalize [info script]]] common.tcl]

set mu0 [expr {4e-7 * acos(-1)}]

# Build a closed square loop of centre-line side 'side' from its lower-left corner
#
# The loop runs left, down, right and up like the spiral, so it winds
# counter-clockwise.
proc loop {x0 y0 side} {
    set x1 [expr {$x0 + $side}]
    set y1 [expr {$y0 + $side}]
    return [list \
        [dict create axis x at $y1 from $x1 to $x0 sign -1 length $side] \
        [dict create axis y at $x0 from $y1 to $y0 sign -1 length $side] \
        [dict create axis x at $y0 from $x0 to $x1 sign 1 length $side] \
        [dict create axis y at $x1 from $y0 to $y1 sign 1 length $side]]
}

# Wrap a segment list as a geometry that place accepts
proc shape {segments} {
    return [dict create w 2.0 segments $segments points {} inner {0 0}]
}

# Give the coplanar dipole value -mu0 A^2 / (4 pi d^3) in henry, sizes in um
proc dipole {area d} {
    return [expr {-$::mu0 * pow($area * 1e-12, 2) / (4.0 * acos(-1) * pow($d * 1e-6, 3))}]
}

# Run coupling and return the status, error code and message
proc attempt {args} {
    set status [catch {hopcoil::greenhouse::coupling {*}$args} message]
    if {$status == 0} {
        return [list 0 {} {}]
    }
    return [list $status [lrange $::errorCode 0 1] $message]
}

# Sum the Neumann integral over short pieces of both lists in henry
#
# Only parallel pieces contribute, each as dl1 . dl2 / r at their
# midpoints, so the result is the thin-filament M without any closed form.
proc neumann {segments_a segments_b step} {
    set total 0.0
    foreach one $segments_a {
        set count_a [expr {int(ceil([dict get $one length] / $step))}]
        set piece_a [expr {([dict get $one to] - [dict get $one from]) / $count_a}]
        foreach two $segments_b {
            if {[dict get $two axis] ne [dict get $one axis]} {
                continue
            }
            set count_b [expr {int(ceil([dict get $two length] / $step))}]
            set piece_b [expr {([dict get $two to] - [dict get $two from]) / $count_b}]
            set d2 [expr {pow([dict get $two at] - [dict get $one at], 2)}]
            set us {}
            for {set i 0} {$i < $count_a} {incr i} {
                lappend us [expr {[dict get $one from] + ($i + 0.5) * $piece_a}]
            }
            set vs {}
            for {set j 0} {$j < $count_b} {incr j} {
                lappend vs [expr {[dict get $two from] + ($j + 0.5) * $piece_b}]
            }
            set sum 0.0
            foreach u $us {
                foreach v $vs {
                    set sum [expr {$sum + 1.0 / sqrt(($u - $v) * ($u - $v) + $d2)}]
                }
            }
            set total [expr {$total + $piece_a * $piece_b * $sum}]
        }
    }
    return [expr {1e-7 * $total * 1e-6}]
}

# Read today's default spiral and the kit's met5 thickness
proc default_spiral {} {
    set path [file join $::root build sizes.tcl]
    set sizes [hopcoil::sizes::read $path]
    set values [lmap key {N Z L1 L2 w s} {hopcoil::sizes::get $sizes spiral $key $path}]
    set t [dict get [hopcoil::stack::corner [hopcoil::stack::read]] t_um]
    return [list [hopcoil::geometry::spiral {*}$values] $t [hopcoil::sizes::get $sizes spiral ls_nh $path]]
}

puts "mutual: placing and mirroring"

# Place the hand-drawn 2-turn spiral of the geometry tests
#
# N = 2, Z = 8, 100 x 100 um, w = 10, s = 5. Its first segment runs left
# at y = 95 from x = 95 to 5, its second runs down at x = 5, and the inner
# end sits at (80, 65).
set square [hopcoil::geometry::spiral 2 8 100 100 10 5]

test mutual-place-shift "a shift moves every coordinate and keeps the signs" -body {
    set moved [hopcoil::geometry::place $square 300 -20 0]
    list [lindex [dict get $moved segments] 0] \
        [lindex [dict get $moved segments] 1] [dict get $moved inner] [lindex [dict get $moved points] 0]
} -result {{axis x at 75.0 from 395.0 to 305.0 sign -1 length 90} {axis y at 305.0 from 75.0 to -15.0 sign -1 length 90} {380.0 45.0} {395.0 75.0}}

test mutual-place-mirror "a mirror flips x and the signs of x segments only" -body {
    set moved [hopcoil::geometry::place $square 200 0 1]
    list [lindex [dict get $moved segments] 0] [lindex [dict get $moved segments] 1] [dict get $moved inner]
} -result {{axis x at 95.0 from 105.0 to 195.0 sign 1 length 90} {axis y at 195.0 from 95.0 to 5.0 sign -1 length 90} {120.0 65.0}}

test mutual-place-twice "mirroring twice in place gives the spiral back" -body {
    set back [hopcoil::geometry::place [hopcoil::geometry::place $square 100 0 1] 100 0 1]
    expr {$back eq $square}
} -result 1

test mutual-place-bad-mirror "a mirror flag that is not a boolean is refused" -body {
    list [catch {hopcoil::geometry::place $square 0 0 maybe} message] [lrange $::errorCode 0 1] $message
} -match glob -result {1 {HOPCOIL GEOMETRY} {*mirror must be a boolean, not 'maybe'*}}

test mutual-place-bad-shift "a shift that is not a number is refused" -body {
    list [catch {hopcoil::geometry::place $square 10 abc 0} message] [lrange $::errorCode 0 1] $message
} -match glob -result {1 {HOPCOIL GEOMETRY} {*dy is not a number: 'abc'*}}

# Pair the spiral at a gap of 50 um
#
# The right metal edge of p is x = 100, so n is mirrored about x = 125.
# The facing outer segments sit at x = 95 and x = 155, gap + w apart.
test mutual-pair-facing "facing outer centre lines are gap + w apart" -body {
    lassign [hopcoil::geometry::pair $square 50] p n
    set right [tcl::mathfunc::max {*}[lmap s [dict get $p segments] {
        expr {[dict get $s axis] eq "y" ? [dict get $s at] : -1e9}}]]
    set left [tcl::mathfunc::min {*}[lmap s [dict get $n segments] {
        expr {[dict get $s axis] eq "y" ? [dict get $s at] : 1e9}}]]
    list [expr {$p eq $square}] $right $left [dict get $n inner]
} -result {1 95.0 155.0 {170.0 65.0}}

test mutual-pair-zero-gap "a gap of zero is refused" -body {
    list [catch {hopcoil::geometry::pair $square 0} message] [lrange $::errorCode 0 1] $message
} -match glob -result {1 {HOPCOIL GEOMETRY} {*gap must be a positive number of um, not '0'*}}
test mutual-pair-small-gap "a gap of 0.001 um is accepted and gives a finite M" -body {
    hopcoil::finite [dict get [hopcoil::greenhouse::pair_mutual $square 0.001 1.0] m]
} -result 1
test mutual-pair-text-gap "a gap that is not a number is refused" -body {
    list [catch {hopcoil::geometry::pair $square wide} message] [lrange $::errorCode 0 1]
} -result {1 {HOPCOIL GEOMETRY}}

puts "mutual: two single turns against the dipole value"

# Put two closed loops of 100 um side 1000 um apart, centre to centre
#
# A = 100 x 100 um^2 and d = 1000 um, so -mu0 A^2 / (4 pi d^3) = -1e-14 H.
set near_loop [loop 0 0 100]
set far_loop [loop 1000 0 100]

test mutual-dipole-hand "dipole value of the two loops by hand" -body {
    near [dipole 1e4 1000] -1e-14 1e-12
} -result ok

test mutual-dipole-closed "closed loops ten sides apart meet the dipole value" -body {
    set m [hopcoil::greenhouse::coupling $near_loop $far_loop 2.0 1.0]
    puts [format "  closed loops: M = %.5g fH, dipole %.5g fH" [expr {$m * 1e15}] [expr {[dipole 1e4 1000] * 1e15}]]
    near $m [dipole 1e4 1000] 0.05
} -result ok

# Mirror the far loop about its own centre line x = 1050
test mutual-dipole-mirrored "mirroring one loop flips the sign of M" -body {
    set m [hopcoil::greenhouse::coupling $near_loop $far_loop 2.0 1.0]
    set mirrored [dict get [hopcoil::geometry::place [shape $far_loop] 2100 0 1] segments]
    set flipped [hopcoil::greenhouse::coupling $near_loop $mirrored 2.0 1.0]
    list [expr {$flipped > 0}] [near $flipped [expr {-$m}] 1e-9]
} -result {1 ok}

# Take the spiral's own single turn, N = 1, Z = 4, 100 um, w = 2, s = 2
#
# Its centre line spans 98 um, but the fourth segment stops one pitch
# (w + s = 4 um) short of the start, so the turn is open. An open path
# couples at order 1/d through the vector joining its ends, against 1/d^3
# for the dipole, so the gap alone moves M by tens of percent at ten sides.
# Adding the missing 4 um piece closes the turn and restores the dipole value.
set turn [hopcoil::geometry::spiral 1 4 100 100 2 2]
set piece [dict create axis y at 99.0 from 95.0 to 99.0 sign 1 length 4.0]
set closed_turn [concat [dict get $turn segments] [list $piece]]

test mutual-dipole-open-turn "the open Z = 4 turn misses the dipole value, closing it restores it" -body {
    set far [dict get [hopcoil::geometry::place $turn 1000 0 0] segments]
    set open [hopcoil::greenhouse::coupling [dict get $turn segments] $far 2.0 1.0]
    set far_closed [dict get [hopcoil::geometry::place [shape $closed_turn] 1000 0 0] segments]
    set closed [hopcoil::greenhouse::coupling $closed_turn $far_closed 2.0 1.0]
    set want [dipole [expr {98.0 * 98.0}] 1000]
    puts [format "  Z = 4 turn: open %.5g fH (%.1f%% of dipole), closed %.5g fH (%.1f%%), dipole %.5g fH" \
        [expr {$open * 1e15}] [expr {100 * $open / $want}] \
        [expr {$closed * 1e15}] [expr {100 * $closed / $want}] [expr {$want * 1e15}]]
    list [expr {[near $open $want 0.05] ne "ok"}] [near $closed $want 0.05]
} -result {1 ok}

puts "mutual: symmetry, limits and refusals"

# Exchange two unequal spirals, one of them mirrored, in both orders
set first [hopcoil::geometry::spiral 3 14 200 220 10 2]
set second [hopcoil::geometry::place [hopcoil::geometry::spiral 2 10 150 150 10 3] 420 30 1]
set third [hopcoil::geometry::place [hopcoil::geometry::spiral 1 6 120 90 10 4] -15 260 0]
foreach {name a b} [list first-second $first $second second-third $second $third] {
    test mutual-symmetric-$name "M is the same from either spiral, $name" -body {
        set ab [hopcoil::greenhouse::coupling [dict get $a segments] [dict get $b segments] 10.0 1.0]
        set ba [hopcoil::greenhouse::coupling [dict get $b segments] [dict get $a segments] 10.0 1.0]
        list [expr {$ab != 0}] [near $ab $ba 1e-9] [near $ba $ab 1e-9]
    } -result {1 ok ok}
}

# Compare two parallel filaments 200 um long and 50 um apart with Grover
#
# M = 2 l [ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l] nH, l and d in cm.
# l = 0.02 cm, d = 0.005 cm: ln(4 + sqrt(17)) = ln(8.12311) = 2.094713,
# sqrt(1 + 1/16) = 1.030776 and d/l = 0.25, so the bracket is 1.313936 and
# M = 0.04 x 1.313936 nH = 52.557 pH. With w = 0.01 um the mean distance
# equals d to 1e-8.
set rod [list [dict create axis x at 0.0 from 0.0 to 200.0 sign 1 length 200.0]]
test mutual-grover-filaments "parallel filaments against Grover's closed form" -body {
    set other [list [dict create axis x at 50.0 from 0.0 to 200.0 sign 1 length 200.0]]
    set m [hopcoil::greenhouse::coupling $rod $other 0.01 1.0]
    puts [format "  parallel filaments: M = %.5g pH, Grover 52.557 pH" [expr {$m * 1e12}]]
    near $m 52.557e-12 0.01
} -result ok
test mutual-grover-opposed "a filament run backwards gives -M" -body {
    set other [list [dict create axis x at -50.0 from 200.0 to 0.0 sign -1 length 200.0]]
    near [hopcoil::greenhouse::coupling $rod $other 0.01 1.0] -52.557e-12 0.01
} -result ok

# Compare two filaments on one line with Grover's collinear form
#
# Lengths l = 100 and m = 50 um with a gap of 30 um between them:
# M = 1e-7 [(l+m+g) ln(l+m+g) + g ln g - (l+g) ln(l+g) - (m+g) ln(m+g)] H/m
#   = 1e-7 [934.7322 + 102.0359 - 632.7795 - 350.5621] um = 5.3427 pH.
test mutual-collinear "filaments on one line against Grover's collinear form" -body {
    set other [list [dict create axis x at 0.0 from 130.0 to 180.0 sign 1 length 50.0]]
    set short [list [dict create axis x at 0.0 from 0.0 to 100.0 sign 1 length 100.0]]
    near [hopcoil::greenhouse::coupling $short $other 2.0 1.0] 5.3427e-12 1e-4
} -result ok
test mutual-collinear-touching "filaments on one line that touch end to end" -body {
    set other [list [dict create axis x at 0.0 from 200.0 to 300.0 sign 1 length 100.0]]
    set want [expr {1e-13 * (300.0 * log(300.0) - 200.0 * log(200.0) - 100.0 * log(100.0))}]
    near [hopcoil::greenhouse::coupling $rod $other 2.0 1.0] $want 1e-9
} -result ok
test mutual-collinear-overlap "filaments on one line that overlap by 0.001 um are refused" -body {
    attempt $rod [list [dict create axis x at 0.0 from 199.999 to 300.0 sign 1 length 100.001]] 2.0 1.0
} -match glob -result {1 {HOPCOIL GREENHOUSE} {*x-axis segments at 0 and 0 um overlap over 0.001 um*}}

# Accept side-by-side strips exactly w apart and refuse them just closer
test mutual-strips-at-width "strips w apart are summed at their mean distance" -body {
    set other [list [dict create axis x at 2.0 from 0.0 to 200.0 sign 1 length 200.0]]
    set want [hopcoil::greenhouse::mutual 0.0 200.0 0.0 200.0 [hopcoil::greenhouse::gmd 2.0 2.0]]
    near [hopcoil::greenhouse::coupling $rod $other 2.0 1.0] $want 1e-12
} -result ok
test mutual-strips-under-width "strips 1.999998 um apart at w = 2 um are refused" -body {
    attempt $rod [list [dict create axis x at 1.999998 from 0.0 to 200.0 sign 1 length 200.0]] 2.0 1.0
} -match glob -result {1 {HOPCOIL GREENHOUSE} {*overlap over 200 um, closer than the width 2 um*}}
test mutual-strips-end-to-end "strips 1 um apart that do not share their axis count as filaments" -body {
    set other [list [dict create axis x at 1.0 from 250.0 to 300.0 sign 1 length 50.0]]
    near [hopcoil::greenhouse::coupling $rod $other 2.0 1.0] \
        [hopcoil::greenhouse::mutual 0.0 200.0 250.0 300.0 1.0] 1e-12
} -result ok
test mutual-self "a spiral with itself is refused, not summed" -body {
    lrange [attempt [dict get $first segments] [dict get $first segments] 10.0 1.0] 0 1
} -result {1 {HOPCOIL GREENHOUSE}}

# Refuse every kind of garbled segment list
set good [dict create axis x at 0.0 from 0.0 to 10.0 sign 1 length 10.0]
foreach {name list pattern} [list \
    empty {} {*segment list is empty*} \
    unbalanced "\{axis x" {*segment list is empty or not a list*} \
    odd [list {axis x at}] {*segment 1 is not a dict*} \
    no-at [list [dict remove $good at]] {*segment 1 has no at*} \
    axis-z [list $good [dict replace $good axis z]] {*segment 2 has axis 'z', not x or y*} \
    text-from [list [dict replace $good from ten]] {*segment 1 has from 'ten', not a number*} \
    nan-at [list [dict replace $good at NaN]] {*segment 1 has at 'NaN', not a number*} \
    sign-zero [list [dict replace $good sign 0]] {*segment 1 has sign '0', not 1 or -1*} \
    sign-against [list [dict replace $good sign -1]] {*runs from 0.0 to 10.0 against its sign -1*} \
    wrong-length [list [dict replace $good length 12.0]] {*has length 12.0 but runs 10.0 um*}] {
    test mutual-garbled-$name "a garbled segment list ($name) is refused" -body {
        attempt $rod $list 2.0 1.0
    } -match glob -result [list 1 {HOPCOIL GEOMETRY} $pattern]
}
test mutual-garbled-first "a garbled first list is named as the first" -body {
    attempt [list [dict replace $good axis z]] $rod 2.0 1.0
} -match glob -result {1 {HOPCOIL GEOMETRY} {coupling, first list: *}}
foreach {name w t pattern} {
    zero-width 0 1.0 {*w must be a positive number of um, not '0'*}
    text-width wide 1.0 {*w must be a positive number of um, not 'wide'*}
    negative-thickness 2.0 -1 {*t must be a positive number of um, not '-1'*}
} {
    test mutual-garbled-$name "a bad w or t ($name) is refused" -body {
        attempt $rod $rod $w $t
    } -match glob -result [list 1 {HOPCOIL GREENHOUSE} $pattern]
}

puts "mutual: the default spiral pair"

# Print M and k of today's spiral beside its mirror image
test mutual-default-pair "M and k of the default spiral pair at 20, 50 and 100 um" -body {
    lassign [default_spiral] geometry t ls_nh
    set ms {}
    foreach gap {20 50 100} {
        set result [hopcoil::greenhouse::pair_mutual $geometry $gap $t]
        puts [format "  gap %3d um: M = %.4g pH, Ls = %.4g nH, k = %.4g, 2 (Ls - M) = %.5g nH" $gap \
            [expr {[dict get $result m] * 1e12}] [expr {[dict get $result ls] * 1e9}] \
            [dict get $result k] [expr {[dict get $result differential] * 1e9}]]
        lappend ms [dict get $result m]
        set checks [list [near [dict get $result ls] [expr {$ls_nh * 1e-9}] 1e-5] \
            [near [dict get $result k] [expr {[dict get $result m] / [dict get $result ls]}] 1e-12] \
            [near [dict get $result differential] [expr {2.0 * ([dict get $result ls] - [dict get $result m])}] 1e-12]]
        if {$checks ne {ok ok ok}} {
            return "gap $gap: $checks"
        }
    }
    lassign $ms m20 m50 m100
    list [expr {$m50 > 0}] [expr {$m20 > $m50 && $m50 > $m100}]
} -result {1 1}

# Check the pair at 50 um by a Neumann sum over 2 um pieces
#
# With w = 0.001 um the strips are filaments, so both sides give the
# thin-filament M and only the method differs.
test mutual-default-neumann "pair M at 50 um against a piecewise Neumann sum" -body {
    lassign [default_spiral] geometry t
    lassign [hopcoil::geometry::pair $geometry 50] p n
    set sum [hopcoil::greenhouse::coupling [dict get $p segments] [dict get $n segments] 0.001 $t]
    set pieces [neumann [dict get $p segments] [dict get $n segments] 2.0]
    puts [format "  filament pair at 50 um: coupling %.5g pH, Neumann sum %.5g pH" \
        [expr {$sum * 1e12}] [expr {$pieces * 1e12}]]
    near $sum $pieces 0.01
} -result ok

cleanupTests
