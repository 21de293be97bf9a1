# Tests of the bank MSB fault threshold
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tests faults msb_threshold.tcl]

set work [scratch msb_threshold]
puts "msb_threshold: scratch tune logs in $work"

# Write a tune log of 16 bands, each width GHz wide, step GHz apart
#
# Changes is a dict of lines to replace (a name with its new value) or,
# with the value "drop", to leave out.
proc tune_log {path step width {changes {}}} {
    file mkdir [file dirname $path]
    set lines [list "tune bench at corner tt" "netlist: an extraction, since it defines no hopcoil_spiral subcircuit"]
    for {set code 0} {$code < 16} {incr code} {
        set centre [expr {2.6 - $step * $code}]
        dict set values [format f_ghz_band%02d_low $code] [expr {$centre - $width / 2.0}]
        dict set values [format f_ghz_band%02d_high $code] [expr {$centre + $width / 2.0}]
    }
    dict set values overlap_min_pct 80.0
    dict for {name value} $changes {
        dict set values $name $value
    }
    dict for {name value} $values {
        if {$value ne "drop"} {
            lappend lines "$name = $value"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run a command and return its error message, or ok
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return ok
}

# Write a built file ten seconds old
proc built_file {name} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel built
    close $channel
    file mtime $path [expr {[clock seconds] - 10}]
    return $path
}

set older [built_file older.gds]

test msb-threshold-width "W is the narrower width of bands 7 and 8 over the mean step" -body {
    set figures [msb::corner [dict get [msb::edges [tune_log [file join $work width tt command.log] 0.02 0.12]] ranges]]
    list [near [dict get $figures width] 6.0 1e-9] [near [dict get $figures expected 5] [expr {100.0 / 6.0}] 1e-9] \
        [near [dict get $figures expected 3] 50.0 1e-9]
} -result {ok ok ok}

test msb-threshold-measured "the unpatched bands 5 and 3 codes from band 7 are measured as the bench does" -body {
    set figures [msb::corner [dict get [msb::edges [tune_log [file join $work measured tt command.log] 0.02 0.12]] ranges]]
    list [near [dict get $figures measured 5] [expr {100.0 / 6.0}] 1e-9] [near [dict get $figures measured 3] 50.0 1e-9]
} -result {ok ok}

test msb-threshold-narrower "a narrower band 8 sets W" -body {
    set log [tune_log [file join $work narrower tt command.log] 0.02 0.1 {f_ghz_band08_low 2.415 f_ghz_band08_high 2.505}]
    near [dict get [msb::corner [dict get [msb::edges $log] ranges]] width] 4.5 1e-9
} -result ok

# Make one study of a W just past or just short of the 20% row
proc verdict {width} {
    set log [tune_log [file join $::work verdict[format %.4f $width] tt command.log] 0.02 [expr {0.02 * $width}]]
    set study [msb::study [file dirname [file dirname $log]] tt [list $::older]]
    set block [msb::block $study 5 20 "a test run" abc1234]
    return [regexp -inline {(below|at or above) the 20% row} $block]
}

test msb-threshold-just-below "an expected overlap of 19.9% is below the row" -body {
    verdict [expr {5.0 / (1.0 - 0.199)}]
} -result {{below the 20% row} below}

test msb-threshold-just-above "an expected overlap of 20.1% is at or above the row" -body {
    verdict [expr {5.0 / (1.0 - 0.201)}]
} -result {{at or above the 20% row} {at or above}}

# Write two corners of W 5 and 6 in the given order and pick the least
proc two_corners {name first second} {
    set folder [file join $::work $name]
    tune_log [file join $folder a command.log] 0.02 [expr {0.02 * $first}]
    tune_log [file join $folder b command.log] 0.02 [expr {0.02 * $second}]
    set study [msb::study $folder {a b} [list $::older]]
    return [list [lindex [msb::least $study 5] 0] [lindex [msb::least $study 3] 0]]
}

test msb-threshold-least-first "the least W at the first corner is picked" -body {
    two_corners first 5.0 6.0
} -result {a a}

test msb-threshold-least-second "the least W at the second corner is picked" -body {
    two_corners second 6.0 5.0
} -result {b b}

test msb-threshold-block-row "the block names the run, the commit and the corner of least overlap" -body {
    set folder [file join $work first]
    set block [msb::block [msb::study $folder {a b} [list $older]] 5 20 "a test run" abc1234]
    list [string match "The figures below were written by tests/faults/msb_threshold.tcl*" $block] \
        [string match "*'a test run'*commit abc1234.*" $block] \
        [string match "*With d = 5 the least expected overlap is *%, at a (W = 5.00),*" $block]
} -result {1 1 1}

# Read a garbled log and return the error
proc garbled {name changes {lines {}}} {
    set log [tune_log [file join $::work $name tt command.log] 0.02 0.1 $changes]
    if {[llength $lines] > 0} {
        set channel [open $log a]
        puts $channel [join $lines \n]
        close $channel
    }
    outcome {msb::study [file join $::work $name] tt [list $::older]}
}

test msb-threshold-missing-log "a corner without a log fails" -body {
    outcome {msb::study [file join $work width] {tt ss_hot} [list $older]}
} -match glob -result "*no tune log for corner ss_hot*"

test msb-threshold-missing-band "a band without its high end fails" -body {
    garbled missing_band {f_ghz_band07_high drop}
} -match glob -result "*gives no f_ghz_band07_high"

test msb-threshold-garbled-value "a frequency that is no number fails" -body {
    garbled garbled_value {f_ghz_band03_low 2.4x}
} -match glob -result "*gives f_ghz_band03_low as '2.4x', not a number"

test msb-threshold-twice "a band end given twice fails" -body {
    garbled twice {} {"f_ghz_band05_low = 2.5"}
} -match glob -result "*gives f_ghz_band05_low twice"

test msb-threshold-zero "a zero frequency fails" -body {
    garbled zero {f_ghz_band00_low 0}
} -match glob -result "*not a positive frequency"

test msb-threshold-no-least "a log without overlap_min_pct fails" -body {
    garbled no_least {overlap_min_pct drop}
} -match glob -result "*gives no overlap_min_pct"

test msb-threshold-flat "band 8 that does not tune fails" -body {
    garbled flat {f_ghz_band08_low 2.44 f_ghz_band08_high 2.44}
} -match glob -result "*band 7 or 8 does not tune*"

test msb-threshold-reversed "band 15 centred above band 0 fails" -body {
    set log [tune_log [file join $work reversed tt command.log] -0.02 0.1]
    outcome {msb::study [file join $work reversed] tt [list $older]}
} -match glob -result "*has no step"

test msb-threshold-schematic "a tune run on the schematic fails" -body {
    set log [tune_log [file join $work schematic tt command.log] 0.02 0.1]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $log w]
    puts -nonewline $channel [string map {"netlist: an extraction" "netlist: a schematic"} $text]
    close $channel
    outcome {msb::study [file join $work schematic] tt [list $older]}
} -match glob -result "*is not a tune run on the extracted VCO"

test msb-threshold-stale "a log older than a built file fails" -body {
    set log [tune_log [file join $work stale tt command.log] 0.02 0.1]
    file mtime $log [expr {[clock seconds] - 60}]
    outcome {msb::study [file join $work stale] tt [list $older]}
} -match glob -result "*older than*older.gds; run the tune bench again"

test msb-threshold-no-built "a missing built file fails" -body {
    outcome {msb::study [file join $work width] tt [list [file join $work none.gds]]}
} -match glob -result "*the built file*none.gds is missing"

test msb-threshold-no-corners "no corners fail" -body {
    outcome {msb::study [file join $work width] {} [list $older]}
} -match glob -result "*no corners to read"

# Write a patch of opening lines, maybe an old block, and a diff
proc patch_file {name lines} {
    set path [file join $::work $name.patch]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set diff {{--- a/x.tcl} {+++ b/x.tcl} {@@ -1 +1 @@} {-a} {+b}}

test msb-threshold-rewrite "the block replaces the old one and keeps the opening lines and the diff" -body {
    set path [patch_file rewrite [concat {{Deliberate test bug: x.} {}} \
        [list "$msb::marker from an old run" "old figures" ""] $diff]]
    msb::rewrite $path "$msb::marker from a new run\nnew figures"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "Deliberate test bug: x.\n\nThe figures below were written by tests/faults/msb_threshold.tcl from a new run\nnew figures\n\n--- a/x.tcl\n+++ b/x.tcl\n@@ -1 +1 @@\n-a\n+b\n"

test msb-threshold-insert "a patch without figures gets them before its diff" -body {
    set path [patch_file insert [concat {{Deliberate test bug: x.}} $diff]]
    msb::rewrite $path "$msb::marker from a new run"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text
} -result "Deliberate test bug: x.\n\nThe figures below were written by tests/faults/msb_threshold.tcl from a new run\n\n--- a/x.tcl\n+++ b/x.tcl\n@@ -1 +1 @@\n-a\n+b\n"

test msb-threshold-no-diff "a patch without a diff fails" -body {
    set path [patch_file no_diff {{Deliberate test bug: x.}}]
    outcome {msb::rewrite $path "$msb::marker"}
} -match glob -result "*holds no diff"

test msb-threshold-no-patch "a missing patch fails" -body {
    outcome {msb::rewrite [file join $work none.patch] "$msb::marker"}
} -match glob -result "*cannot read the patch*"

test msb-threshold-argument "an unknown argument stops the script" -body {
    list [catch {exec tclsh [file join $root tests faults msb_threshold.tcl] -bogus 2>@1} message] $message
} -match glob -result "1 *unknown argument '-bogus'*"

test msb-threshold-patches "both fault patches carry their figures and apply to the tree" -body {
    set result {}
    foreach fault {msb_quarter msb_halved} {
        set path [file join $root tests faults $fault.patch]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        lappend result [string match "Deliberate test bug:*\n$msb::marker*" $text] \
            [catch {exec git -C $root apply --check $path 2>@1}]
    }
    set result
} -result {1 0 1 0}

cleanupTests
