# Grid and other options of check-layout

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch input_grid]
set gds [file join $root build gds hopcoil_spiral.gds]
set sizes_path [file join $root build sizes.tcl]
set sizes [hopcoil::sizes::read $sizes_path]

# Write a copy of the size file with the spiral's width moved
proc widened {name delta} {
    set copy $::sizes
    dict set copy spiral w [expr {[dict get $copy spiral w] + $delta}]
    set path [file join $::folder $name.tcl]
    hopcoil::sizes::write $path "tests/input_grid.test" $copy
    return $path
}

# Run check-layout on the built spiral and match its output
proc check_says {sizes_path patterns args} {
    lassign [hopcoil_run check-layout -gds $::gds -sizes $sizes_path {*}$args] status output
    return [list [expr {$status != 0}] {*}[lmap pattern $patterns {string match $pattern $output}]]
}

set wrong [widened wrong 1.0]
puts "checking $gds against $wrong, whose width is 1 um off"

test input-grid-huge {a grid of 1e6 um is refused before a wrong size file can pass} -body {
    check_says $wrong {"*-grid*1e6*" "*PASS*" "*layout_N*"} -grid 1e6
} -result {1 1 0 0}

test input-grid-negative {a grid of -1 is refused and named} -body {
    check_says $sizes_path {"*-grid*'-1'*" "*PASS*"} -grid -1
} -result {1 1 0}

test input-grid-garbled {a grid of abc is refused and named without a trace} -body {
    check_says $sizes_path {"*-grid*'abc'*" "*while executing*" "*PASS*"} -grid abc
} -result {1 1 0 0}

test input-grid-zero {a grid of 0 is refused} -body {
    check_says $sizes_path {"*-grid*'0'*"} -grid 0
} -result {1 1}

# Put the grid just past and just inside its bound of 0.01 um
test input-grid-bound {a grid of 0.01 um is refused} -body {
    check_says $sizes_path {"*-grid*'0.01'*" "*PASS*"} -grid 0.01
} -result {1 1 0}

test input-grid-inside {a grid of 0.0099 um passes the built spiral} -body {
    check_says $sizes_path {"*check-layout PASS"} -grid 0.0099
} -result {0 1}

test input-grid-step-off {a width one 0.01 um step off fails on a grid of 0.0099 um} -body {
    check_says [widened step 0.01] {"*mismatch: a strip has w*" "*check-layout FAIL*"} -grid 0.0099
} -result {1 1 1}

# Check the options in the package, where every caller meets them
test input-grid-package {the package refuses a coarse grid before it reads the GDS} -body {
    set status [catch {hopcoil::layoutcheck::check [file join $folder absent.gds] hopcoil_spiral $sizes -grid 1e6} \
        message options]
    list $status [dict get $options -errorcode] [string match "*-grid*1e6*" $message]
} -result {1 {HOPCOIL LAYOUT} 1}

test input-grid-before-sizes {a garbled grid is named even when the size file is missing} -body {
    lassign [hopcoil_run check-layout -gds $gds -sizes [file join $folder absent.tcl] -grid abc] status output
    list [expr {$status != 0}] [string match "*-grid*'abc'*" $output]
} -result {1 1}

# Name the other options in their messages too
test input-keepout-garbled {a keep-out of abc is refused and named} -body {
    check_says $sizes_path {"*-keepout*'abc'*"} -keepout abc
} -result {1 1}

test input-keepout-negative {a keep-out of -1 is refused and named} -body {
    check_says $sizes_path {"*-keepout*'-1'*"} -keepout -1
} -result {1 1}

test input-keepout-zero {a keep-out of 0 is taken} -body {
    check_says $sizes_path {"*check-layout PASS"} -keepout 0
} -result {0 1}

test input-spirals-garbled {a spiral count of 3 is refused and named} -body {
    check_says $sizes_path {"*-spirals*'3'*"} -spirals 3
} -result {1 1}

cleanupTests
