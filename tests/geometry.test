# Tests of the spiral geometry
source [file join [file dirname [file normalize [info script]]] common.tcl]

# List one field of every segment
proc field {geometry name} {
    lmap segment [dict get $geometry segments] {dict get $segment $name}
}

# Run the geometry and return the status, error code and message
proc attempt {args} {
    set status [catch {hopcoil::geometry::spiral {*}$args} message]
    if {$status == 0} {
        return [list 0 {} {}]
    }
    return [list $status [lrange $::errorCode 0 1] $message]
}

puts "geometry: hand-drawn spirals"

# Draw N = 2, Z = 8, L1 = L2 = 100, w = 10, s = 5 by hand
#
# A = L1 - w = 90 and B = L2 - w = 90 are the centre-line spans, and the
# pitch is w + s = 15. The first three segments are full (A, B, A), then
# each pair steps in by one pitch:
#   k:      1   2   3   4      5      6      7      8
#   size:  90  90  90  90-15  90-15  90-30  90-30  90-45
#        = 90  90  90  75     75     60     60     45, total 585 um
# Starting at (95, 95) the trace runs left, down, right, up, so the inner
# end sits at (80, 65), and the underpass running right from it passes
# under segment 4 only (x = 95, y from 5 to 80).
set square [hopcoil::geometry::spiral 2 8 100 100 10 5]

test geometry-segments "segment lengths of the square spiral" -body {
    field $square length
} -match exact -result {90 90 90 75 75 60 60 45}

test geometry-directions "segments run left, down, right, up" -body {
    list [field $square axis] [field $square sign]
} -result {{x y x y x y x y} {-1 -1 1 1 -1 -1 1 1}}

test geometry-positions "segments sit one pitch inside the turn outside them" -body {
    field $square at
} -result {95.0 5.0 5.0 95.0 80.0 20.0 20.0 80.0}

test geometry-ends "outer and inner ends" -body {
    list [lindex [dict get $square points] 0] [dict get $square inner]
} -result {{95.0 95.0} {80.0 65.0}}

test geometry-length "centre-line length" -body {
    near [dict get $square length] 585.0 1e-12
} -result ok

test geometry-area "area of the outer square" -body {
    near [dict get $square area] [expr {100.0 * 100.0}] 1e-12
} -result ok

test geometry-crossings "underpass crosses one turn" -body {
    dict get $square crossings
} -result 1

# Draw the same spiral on a 100 x 120 outline
#
# A = 90 and B = 110, so the sizes run A, B, A, B-15, A-15, B-30, A-30, B-45:
#   90 110 90 95 75 80 60 65, total 665 um, area 12000 um^2.
# Swapping L1 and L2 would give 110 90 110 ..., so the order is checked.
set oblong [hopcoil::geometry::spiral 2 8 100 120 10 5]

test geometry-oblong-segments "segment lengths of a 100 x 120 spiral" -body {
    field $oblong length
} -match exact -result {90 110 90 95 75 80 60 65}

test geometry-oblong-length-area "length and area of a 100 x 120 spiral" -body {
    list [near [dict get $oblong length] 665.0 1e-12] [near [dict get $oblong area] 12000.0 1e-12]
} -result {ok ok}

# Add two segments, 2.5 turns
#
# Segment 9 runs left 90-45 = 45 to (35, 65) and segment 10 runs down
# 90-60 = 30 to (35, 35). The underpass at y = 35 now passes under
# segment 8 (x = 80, y 20..65) and segment 4 (x = 95, y 5..80).
test geometry-crossings-half-turn "underpass of 2.5 turns crosses two turns" -body {
    set spiral [hopcoil::geometry::spiral 2 10 100 100 10 5]
    list [field $spiral length] [dict get $spiral inner] [dict get $spiral crossings]
} -result {{90 90 90 75 75 60 60 45 45 30} {35.0 35.0} 2}

test geometry-crossings-one-turn "one turn has no crossing" -body {
    dict get [hopcoil::geometry::spiral 1 4 100 100 10 5] crossings
} -result 0

# Draw the 4-turn spiral of the size file by hand
#
# A = B = 230 - 13.6 = 216.4, pitch 13.6 + 1.6 = 15.2:
#   3 x 216.4 + 2 x (201.2 + 186.0 + 170.8 + 155.6 + 140.4 + 125.2) + 110.0
#   = 649.2 + 1958.4 + 110.0 = 2717.6 um, with 3 crossings.
test geometry-four-turns "length and crossings of 4 turns at 230 um" -body {
    set spiral [hopcoil::geometry::spiral 4 16 230 230 13.6 1.6]
    list [near [dict get $spiral length] 2717.6 1e-9] [dict get $spiral crossings]
} -result {ok 3}

puts "geometry: limits and refusals"

# Accept Z from 4N to 4N+3 and refuse one past each end
test geometry-z-below "Z = 4N - 1 is refused" -body {
    attempt 2 7 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*Z = 7 segments does not make N = 2 whole turns*}}
test geometry-z-lowest "Z = 4N is accepted" -body {
    attempt 2 8 100 100 10 5
} -result {0 {} {}}
test geometry-z-highest "Z = 4N + 3 is accepted" -body {
    attempt 2 11 100 100 10 5
} -result {0 {} {}}
test geometry-z-above "Z = 4N + 4 is refused" -body {
    attempt 2 12 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*Z = 12 segments*}}

# Refuse turns that are not whole or not positive
test geometry-n-fraction "N = 2.5 is refused" -body {
    attempt 2.5 10 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*whole numbers*N = 2.5*}}
test geometry-n-whole-real "N = 2.0 is a whole number" -body {
    attempt 2.0 8 100 100 10 5
} -result {0 {} {}}
test geometry-n-zero "N = 0 is refused" -body {
    attempt 0 0 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} *N = 0*}

# Fit the last segment of 2 turns: L - 10 - 3 x 15 against 2w = 20
test geometry-fits-at-limit "75 um side leaves a last segment of exactly 2w" -body {
    field [hopcoil::geometry::spiral 2 8 75 75 10 5] length
} -result {65 65 65 50 50 35 35 20}
test geometry-does-not-fit "74.9 um side is refused" -body {
    attempt 2 8 74.9 74.9 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*segment 8 is 19.900 um long*does not fit in 74.9 x 74.9 um*}}
test geometry-far-too-small "4 turns in a 100 um side are refused" -body {
    attempt 4 16 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*does not fit*}}

# Refuse a width or spacing of zero, accept a small one
test geometry-zero-width "w = 0 is refused" -body {
    attempt 2 8 100 100 0 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*width and spacing must be positive*}}
test geometry-zero-space "s = 0 is refused" -body {
    attempt 2 8 100 100 10 0
} -match glob -result {1 {HOPCOIL GEOMETRY} {*width and spacing must be positive*}}
test geometry-small-space "s = 0.001 is accepted" -body {
    attempt 2 8 100 100 10 0.001
} -result {0 {} {}}

# Refuse input that is not a number
test geometry-text-width "w = abc is refused" -body {
    attempt 2 8 100 100 abc 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*w is not a number: 'abc'*}}
test geometry-text-turns "N = two is refused" -body {
    attempt two 8 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*N is not a number: 'two'*}}
test geometry-empty-side "an empty L1 is refused" -body {
    attempt 2 8 {} 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*L1 is not a number: ''*}}
test geometry-nan-width "w = NaN is refused as not a number" -body {
    attempt 2 8 100 100 NaN 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*w is not a number*}}

# Refuse a last segment that the underpass would run back under
test geometry-underpass-last "Z = 4N+1 ends running left and is refused" -body {
    attempt 2 9 100 100 10 5
} -match glob -result {1 {HOPCOIL GEOMETRY} {*Z = 9 ends running left*}}
test geometry-underpass-next "Z = 4N+2 and 4N+3 beside it are accepted" -body {
    list [lindex [attempt 2 10 100 100 10 5] 0] [lindex [attempt 2 11 100 100 10 5] 0] [lindex [attempt 2 8 100 100 10 5] 0]
} -result {0 0 0}

cleanupTests
