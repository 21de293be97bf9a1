# Layout read-back tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch layout]
set gds [file join $root build gds hopcoil_spiral.gds]
set sizes_path [file join $root build sizes.tcl]
set sizes [hopcoil::sizes::read $sizes_path]

# Write a copy of the size file with one value moved
proc shifted {name block key delta} {
    set copy $::sizes
    dict set copy $block $key [expr {[dict get $copy $block $key] + $delta}]
    set path [file join $::folder $name.tcl]
    hopcoil::sizes::write $path "tests/layout.test" $copy
    return $path
}

proc check {sizes_path {gds ""}} {
    if {$gds eq ""} {
        set gds $::gds
    }
    return [hopcoil_run check-layout -gds $gds -sizes $sizes_path]
}

puts "reading back $gds"

test layout-readback-1 {check-layout passes on the built spiral} -body {
    lindex [check $sizes_path] 0
} -result 0

test layout-readback-2 {the read-back equals the size file} -body {
    set found [hopcoil::layoutcheck::read_gds $gds hopcoil_spiral [file join $folder readback]]
    list [dict get $found N] [dict get $found Z] \
        [format %.3f [dict get $found L1]] [format %.3f [dict get $found w]] [format %.3f [dict get $found s]]
} -result [list [dict get $sizes spiral N] [dict get $sizes spiral Z] \
    [format %.3f [dict get $sizes spiral L1]] [format %.3f [dict get $sizes spiral w]] [format %.3f [dict get $sizes spiral s]]]

# Move each size just inside and just past the 0.005 um grid
foreach key {w s L1 L2} {
    test layout-$key-inside "$key moved by 0.004 um still passes" -body {
        lindex [check [shifted $key-inside spiral $key 0.004]] 0
    } -result 0
    test layout-$key-past "$key moved by 0.006 um fails" -body {
        lassign [check [shifted $key-past spiral $key 0.006]] status output
        list $status [string match "*mismatch: *$key*" $output]
    } -result {1 1}
    test layout-$key-past-below "$key moved by -0.006 um fails" -body {
        lindex [check [shifted $key-below spiral $key -0.006]] 0
    } -result 1
}

test layout-turns-past {one turn more in the size file fails} -body {
    lassign [check [shifted turns spiral N 1]] status output
    list $status [string match "*mismatch: N is*" $output]
} -result {1 1}

test layout-missing-gds {a missing GDS fails} -body {
    lassign [check $sizes_path [file join $folder absent.gds]] status output
    list $status [string match "*cannot read*absent.gds*" $output]
} -result {1 1}

test layout-garbled-sizes {a garbled size file fails} -body {
    set path [file join $folder garbled.tcl]
    set channel [open $path w]
    puts $channel "set spiral(N) 4\nset spiral(w 13.6"
    close $channel
    lassign [check $path] status output
    list $status [string match "*garbled line 2*" $output]
} -result {1 1}

test layout-garbled-gds {a file that is not GDS fails} -body {
    set path [file join $folder garbled.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
    lassign [check $sizes_path $path] status output
    list $status [string match "*garbled.gds is not a GDS stream file*" $output] [string match "*met5*" $output]
} -result {1 1 0}

test layout-empty-gds {an empty file fails} -body {
    set path [file join $folder empty.gds]
    close [open $path w]
    lassign [check $sizes_path $path] status output
    list $status [string match "*empty.gds is empty*" $output] [string match "*met5*" $output]
} -result {1 1 0}

test layout-truncated-gds {a GDS cut short fails} -body {
    set path [file join $folder truncated.gds]
    set channel [open $gds rb]
    set head [read $channel 300]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel $head
    close $channel
    lassign [check $sizes_path $path] status output
    list $status [string match "*KLayout cannot read *truncated.gds: Unexpected end-of-file*" $output]
} -result {1 1}

test layout-readback-cell {the spiral read back lies as drawn, in its own box} -body {
    set found [hopcoil::layoutcheck::read_gds $gds hopcoil_spiral]
    list [lmap value [dict get $found box] {format %.3f $value}] [dict get $found outer] [dict get $found run] \
        [dict get $found sense]
} -result [list [list 0.000 0.000 [format %.3f [dict get $sizes spiral L1]] [format %.3f [dict get $sizes spiral L2]]] \
    "upper right" x counter-clockwise]

# Build the VCO's test top cells from the built spiral
set cases [file join $folder vco]
set gap_um [hopcoil::sizes::get $sizes vco gap_um]
# Take the lower left corner of the left spiral from the generator
lassign {-311.115 87.23} origin_x origin_y
puts "writing the top cells of the VCO cases into $cases"
puts [exec python3 [file join $root tests cases vco_layouts.py] $gds $gap_um $cases]

proc vco {name args} {
    return [hopcoil_run check-layout -gds [file join $::cases $name.gds] -cell hopcoil_vco -sizes $::sizes_path {*}$args]
}

# Return the exit status and whether the output holds each pattern
proc vco_says {name patterns args} {
    lassign [vco $name {*}$args] status output
    return [list $status {*}[lmap pattern $patterns {string match $pattern $output}]]
}

test layout-vco-pair {a correct pair with strap, leads, rings and devices passes} -body {
    vco_says pair [list "*left_N = [dict get $sizes spiral N]*" "*right_outer = upper left corner, first along x, clockwise*" \
        "*gap = 50.0000*" "*mirror_error = 0.0000*" "*loops = 0*" "*check-layout PASS"]
} -result {0 1 1 1 1 1 1}

test layout-vco-read-pair {read_pair returns both spirals, left first} -body {
    set pair [hopcoil::layoutcheck::read_pair [file join $cases pair.gds]]
    lmap found $pair {
        list [dict get $found side] [dict get $found N] [dict get $found Z] [format %.3f [dict get $found L1]] \
            [format %.3f [dict get $found w]] [format %.3f [lindex [dict get $found box] 0]] [dict get $found sense]
    }
} -result [list \
    [list left [dict get $sizes spiral N] [dict get $sizes spiral Z] [format %.3f [dict get $sizes spiral L1]] \
        [format %.3f [dict get $sizes spiral w]] [format %.3f $origin_x] counter-clockwise] \
    [list right [dict get $sizes spiral N] [dict get $sizes spiral Z] [format %.3f [dict get $sizes spiral L1]] \
        [format %.3f [dict get $sizes spiral w]] [format %.3f [expr {$origin_x + [dict get $sizes spiral L1] + $gap_um}]] clockwise]]

test layout-vco-read-gds-pair {read_gds refuses a cell with two spirals} -body {
    hopcoil::layoutcheck::read_gds [file join $cases pair.gds] hopcoil_vco
} -returnCodes error -match glob -result "*holds 2 spirals*not 1"

test layout-vco-sizes {a width off the size file fails on both spirals} -body {
    lassign [hopcoil_run check-layout -gds [file join $cases pair.gds] -cell hopcoil_vco \
        -sizes [shifted vco-w spiral w 0.006]] status output
    list $status [string match "*mismatch: a strip has w*(left spiral)*" $output] \
        [string match "*mismatch: a strip has w*(right spiral)*" $output]
} -result {1 1 1}

# Move one spiral by a whole grid step, and by less than half of one
foreach {name moved} {gap_wide 50.0050 gap_narrow 49.9950 gap_past 50.0030 left_out 50.0050} {
    test layout-vco-$name "the gap of $moved um fails" -body {
        vco_says $name [list "*mismatch: the gap between the spirals is $moved um in the layout and $gap_um um*"]
    } -result {1 1}
}
foreach {name offset} {right_up 0.0050 right_down 0.0050 right_up_past 0.0030 left_up 0.0050} {
    test layout-vco-$name "a spiral moved by $offset um in y fails" -body {
        vco_says $name [list "*mismatch: the right spiral lies $offset um from the mirror image*" \
            "*mismatch: the bottoms of the spirals lie $offset um apart*"]
    } -result {1 1 1}
}
foreach name {gap_inside right_up_inside left_up_inside} {
    test layout-vco-$name "a spiral moved by 0.002 um passes" -body {
        vco_says $name {"*check-layout PASS"}
    } -result {0 1}
}

# Turn a spiral the wrong way
test layout-vco-translated {a right spiral that is a translated copy fails} -body {
    vco_says translated {"*runs counter-clockwise from the outer end at the upper right corner*right spiral*"
        "*right spiral lies *um from the mirror image*"}
} -result {1 1 1}
test layout-vco-right-rotated {a right spiral turned by 180 degrees fails} -body {
    vco_says right_rotated {"*runs counter-clockwise from the outer end at the lower left corner*right spiral*"}
} -result {1 1}
test layout-vco-left-rotated {a left spiral turned by 180 degrees fails} -body {
    vco_says left_rotated {"*runs counter-clockwise from the outer end at the lower left corner*left spiral*"
        "*right spiral lies *um from the mirror image*"}
} -result {1 1 1}
foreach side {left right} {
    test layout-vco-sliver-$side "a 5 nm sliver on the $side spiral's outline fails" -body {
        vco_says sliver_$side {"*mismatch: the rm5 outlines of the spirals have different corner counts*"}
    } -result {1 1}
}

# Count the spirals
test layout-vco-missing {a missing spiral fails} -body {
    vco_says missing {"*mismatch: cell hopcoil_vco holds 1 spiral (connected pieces of rm5), and it must hold 2*"}
} -result {1 1}
test layout-vco-third {a third spiral fails} -body {
    vco_says third {"*mismatch: cell hopcoil_vco holds 3 spirals (connected pieces of rm5), and it must hold 2*"}
} -result {1 1}
test layout-vco-spirals-option {the pair read as one spiral fails} -body {
    vco_says pair {"*holds 2 spirals (connected pieces of rm5), and it must hold 1*"} -spirals 1
} -result {1 1}
test layout-vco-spirals-two {the lone spiral cell read as a pair fails} -body {
    lassign [hopcoil_run check-layout -gds $gds -sizes $sizes_path -spirals 2] status output
    list $status [string match "*holds 1 spiral (connected pieces of rm5), and it must hold 2*" $output]
} -result {1 1}
test layout-vco-spirals-garbled {a spiral count of 3 is refused} -body {
    vco_says pair {"*-spirals must be 1 or 2, not '3'*"} -spirals 3
} -result {1 1}

# Close the tap ring around the core
test layout-vco-ring-open {the rings with their gaps pass} -body {
    vco_says pair {"*loops = 0*"}
} -result {0 1}
test layout-vco-tap-closed {a closed p-tap ring fails and names the layer and the place} -body {
    set inner [expr {$origin_x + [dict get $sizes spiral L1] + 9.5}]
    set hole [format "(%.4f, %.4f)-(%.4f, %.4f)" $inner [expr {$origin_y - 59.5}] [expr {$inner + $gap_um - 19.0}] \
        [expr {$origin_y + 159.5}]]
    vco_says tap_closed [list "*mismatch: tap closes a loop around $hole*" \
        "*mismatch: li1 closes a loop*" "*mismatch: met1 closes a loop*"]
} -result {1 1 1 1}
test layout-vco-met1-closed {met1 closed over the gap in the diffusion fails} -body {
    vco_says met1_closed {"*mismatch: met1 closes a loop*" "*mismatch: tap closes*"}
} -result {1 1 0}

# Put each keep-out layer just inside and just past 8 um
foreach layer {diff tap nwell poly capm} {
    test layout-vco-$layer-near "$layer 7.99 um from the left spiral fails" -body {
        vco_says ${layer}_near_left [list "*mismatch: $layer at *lies 7.9900 um from the left spiral's bounding box*"]
    } -result {1 1}
    test layout-vco-$layer-clear "$layer 8.01 um from the left spiral passes" -body {
        vco_says ${layer}_clear_left [list "*keepout_$layer = 8.0100 (left)*" "*check-layout PASS"]
    } -result {0 1 1}
}
test layout-vco-tap-near-right {tap 7.99 um from the right spiral fails} -body {
    vco_says tap_near_right {"*keepout_tap = 7.9900 (right)*" "*lies 7.9900 um from the right spiral's bounding box*"}
} -result {1 1 1}
test layout-vco-tap-clear-right {tap 8.01 um from the right spiral passes} -body {
    vco_says tap_clear_right {"*keepout_tap = 8.0100 (right)*" "*check-layout PASS"}
} -result {0 1 1}
test layout-vco-diff-above {diff 7.99 um away above a farther diff shape fails} -body {
    vco_says diff_near_left_high {"*keepout_diff = 7.9900 (left)*"}
} -result {1 1}
test layout-vco-corner-near {diff off a corner 7.990 um away in a straight line fails} -body {
    vco_says diff_corner_near {"*lies 7.9903 um from the left spiral's bounding box*"}
} -result {1 1}
test layout-vco-corner-clear {diff off a corner 8.019 um away in a straight line passes} -body {
    vco_says diff_corner_clear {"*keepout_diff = 8.0186 (left)*" "*check-layout PASS"}
} -result {0 1 1}
test layout-vco-poly-under {poly under a spiral fails} -body {
    vco_says poly_under {"*mismatch: poly at *touches or lies under the left spiral's bounding box*"}
} -result {1 1}

# Give the reader what it can't read
test layout-vco-slanted {a slanted rm5 piece fails} -body {
    vco_says slanted {"*rm5 of spiral 1 has an edge that is not horizontal or vertical*"}
} -result {1 1}
test layout-vco-no-rm5 {a cell without rm5 fails} -body {
    vco_says no_rm5 {"*holds 0 spirals*" "*check-layout FAIL*"}
} -result {1 1 1}
test layout-vco-no-cell {a GDS without cells fails} -body {
    vco_says no_cell {"*no_cell.gds holds no cell*" "*met5*"}
} -result {1 1 0}
test layout-vco-wrong-cell {a GDS without the named cell fails} -body {
    lassign [hopcoil_run check-layout -gds $gds -cell hopcoil_vco -sizes $sizes_path] status output
    list $status [string match "*hopcoil_spiral.gds has no cell hopcoil_vco (it holds 1 cell, hopcoil_spiral at the top)*" $output] \
        [string match "*met5*" $output]
} -result {1 1 0}

# Run the command without python3, and with a python3 that has no klayout
proc bare_run {path args} {
    set status [catch {exec env PATH=$path [info nameofexecutable] [file join $::root bin hopcoil] {*}$args 2>@1} output]
    return [list $status $output]
}
test layout-no-python {check-layout fails without python3 on PATH} -body {
    set empty [file join $folder nopython]
    file mkdir $empty
    lassign [bare_run $empty check-layout -sizes $sizes_path -gds $gds] status output
    list $status [string match "*python3 is not on PATH*" $output]
} -result {1 1}
test layout-no-klayout {check-layout fails on a python3 without klayout} -body {
    set bin [file join $folder noklayout]
    file mkdir $bin
    set python [exec python3 -c "import sys; print(sys.executable)"]
    set channel [open [file join $bin python3] w]
    puts $channel "#!/bin/sh"
    puts $channel "exec $python -c 'import sys; sys.modules\[\"klayout\"\] = None; sys.argv = sys.argv\[1:\]; exec(compile(open(sys.argv\[0\]).read(), sys.argv\[0\], \"exec\"))' \"\$@\""
    close $channel
    file attributes [file join $bin python3] -permissions 0755
    lassign [bare_run $bin check-layout -sizes $sizes_path -gds $gds] status output
    list $status [string match "*has no klayout module*" $output]
} -result {1 1}

# Build met5 strips by hand to test the rebuild without Magic
proc ring_rects {widths} {
    set rects {}
    set x 0.0
    foreach w $widths {
        lappend rects [list $x 0.0 [expr {$x + $w}] 100.0]
        set x [expr {$x + $w + 2.0}]
    }
    set right 100.0
    foreach w $widths {
        lappend rects [list [expr {$right - $w}] 0.0 $right 100.0]
        set right [expr {$right - $w - 2.0}]
    }
    lappend rects {0.0 0.0 100.0 3.0} {0.0 97.0 100.0 100.0}
    return $rects
}

test layout-rebuild-1 {the rebuild counts strips and measures them} -body {
    set found [hopcoil::layoutcheck::rebuild [ring_rects {3.0 3.0}]]
    list [dict get $found counts] [dict get $found L1] [dict get $found widths] [dict get $found spaces]
} -result {{left 2 right 2 bottom 1 top 1} 100.0 {3.0 3.0 3.0 3.0 3.0 3.0} {2.0 2.0}}

test layout-rebuild-2 {touching pieces join into one strip} -body {
    set rects [ring_rects {3.0}]
    lset rects 0 {0.0 0.0 1.5 100.0}
    lappend rects {1.5 0.0 3.0 100.0}
    dict get [hopcoil::layoutcheck::rebuild $rects] widths
} -result {3.0 3.0 3.0 3.0}

# Put the odd strip first and then last, so no position hides it
foreach {name widths} {first {3.1 3.0 3.0} last {3.0 3.0 3.1}} {
    test layout-rebuild-odd-$name "an odd strip width in the $name place is caught" -body {
        set found [hopcoil::layoutcheck::rebuild [ring_rects $widths]]
        set sizes [dict create spiral [dict create N 1 Z 4 L1 100.0 L2 100.0 w 3.0 s 2.0]]
        llength [lsearch -all -glob [hopcoil::layoutcheck::compare $found $sizes 0.005] "a strip has w*"]
    } -result 1
}

test layout-rebuild-empty-side {a side with no met5 fails} -body {
    hopcoil::layoutcheck::rebuild {{0.0 0.0 3.0 100.0} {0.0 0.0 100.0 3.0} {0.0 97.0 100.0 100.0}}
} -returnCodes error -match glob -result "*no met5 between the centre and the right side*"

# Check the built top cell itself
test layout-built-top {check-layout passes on the built hopcoil_vco} -body {
    lassign [hopcoil_run check-layout -gds [file join $root build gds hopcoil_vco.gds] -cell hopcoil_vco -sizes $sizes_path] status output
    set gap [format %.4f [dict get [hopcoil::sizes::read $sizes_path] vco gap_um]]
    list $status [regexp -line "^gap = $gap\$" $output] [regexp -line {^loops = 0$} $output] [string match "*check-layout PASS*" $output]
} -result {0 1 1 1}

cleanupTests
