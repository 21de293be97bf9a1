#!/usr/bin/env tclsh
# Bank MSB fault threshold

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches vco.tcl]

namespace eval msb {
    variable root $::root
    variable bands 16
    # Name each fault patch with the steps between bands 7 and 8 under it
    variable faults {msb_quarter 5 msb_halved 3}
    variable marker "The figures below were written by tests/faults/msb_threshold.tcl"
    variable folder build/signoff/hopcoil.sim.tune/spec/tune
    variable run "signoff sim signoff/hopcoil.toml tune --samples 0"
    variable built {build/sizes.tcl build/spice/hopcoil_vco.spice build/gds/hopcoil_vco.gds}
    # Name the sources whose changes move the figures
    variable sources {Makefile bin benches design hopcoil layout signoff/hopcoil.limits.toml}
}

proc msb::fail {message} {
    return -code error -errorcode {HOPCOIL MSB} "msb threshold: $message"
}

proc msb::say {line} {
    puts $line
    flush stdout
}

# Read the band edges of one corner from the tune bench's log
proc msb::edges {path} {
    variable bands
    if {[catch {hopcoil::slurp $path MSB "msb threshold"} text]} {
        fail "cannot read the tune bench's log $path"
    }
    if {![string match "*\nnetlist: an extraction,*" "\n$text"]} {
        fail "$path is not a tune run on the extracted VCO"
    }
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^(f_ghz_band\d+_(?:low|high)|overlap_min_pct)\s*=\s*(.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {[dict exists $values $name]} {
            fail "$path gives $name twice"
        }
        if {![hopcoil::finite $value]} {
            fail "$path gives $name as '$value', not a number"
        }
        dict set values $name $value
    }
    if {![dict exists $values overlap_min_pct]} {
        fail "$path gives no overlap_min_pct"
    }

    # Collect both ends of every band
    set ranges {}
    for {set code 0} {$code < $bands} {incr code} {
        set pair {}
        foreach end {low high} {
            set name [format f_ghz_band%02d_%s $code $end]
            if {![dict exists $values $name]} {
                fail "$path gives no $name"
            }
            if {[dict get $values $name] <= 0} {
                fail "$path gives $name as [dict get $values $name] GHz, not a positive frequency"
            }
            lappend pair [dict get $values $name]
        }
        lappend ranges $pair
    }
    return [dict create ranges $ranges least [dict get $values overlap_min_pct]]
}

# Work out W and the overlaps expected at one corner
#
# W is the narrower width of bands 7 and 8 over the mean step, the
# distance between the centres of bands 0 and 15 divided by 15.
proc msb::corner {ranges} {
    variable faults
    variable bands
    set centres [lmap pair $ranges {expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}}]
    set step [expr {([lindex $centres 0] - [lindex $centres end]) / ($bands - 1.0)}]
    if {$step <= 0.0} {
        fail "band 0 is centred at or below band [expr {$bands - 1}], so the bank has no step"
    }
    set widths [lmap pair $ranges {expr {abs([lindex $pair 1] - [lindex $pair 0])}}]
    set narrow [expr {min([lindex $widths 7], [lindex $widths 8])}]
    if {$narrow <= 0.0} {
        fail "band 7 or 8 does not tune, so it has no width"
    }
    set width [expr {$narrow / $step}]
    set result [dict create width $width]

    # Expect (W - d)/W, and measure the unpatched bands d codes apart
    foreach {fault d} $faults {
        dict set result expected $d [expr {100.0 * ($width - $d) / $width}]
        dict set result measured $d [lindex [vcobench::overlap [list [lindex $ranges 7] [lindex $ranges [expr {7 - $d}]]]] 0]
    }
    return $result
}

# Read every corner and work out its figures
proc msb::study {folder corners built} {
    set study {}
    foreach name $corners {
        set log [file join $folder $name command.log]
        if {![file readable $log]} {
            fail "no tune log for corner $name at $log"
        }
        foreach path $built {
            if {![file exists $path]} {
                fail "the built file $path is missing"
            }
            if {[file mtime $log] < [file mtime $path]} {
                fail "the tune log of corner $name is older than $path; run the tune bench again"
            }
        }
        set edges [edges $log]
        dict set study $name [dict merge [corner [dict get $edges ranges]] [dict create least [dict get $edges least]]]
    }
    if {[dict size $study] == 0} {
        fail "no corners to read"
    }
    return $study
}

# Pick the corner of least expected overlap for d steps
proc msb::least {study d} {
    set names [dict keys $study]
    lassign [vcobench::extreme [lmap name $names {dict get $study $name expected $d}] least] value at
    return [list [lindex $names $at] $value]
}

# Write the figures' block for one fault
proc msb::block {study d row run commit} {
    variable marker
    set lines [list "$marker from the" \
        "tune bench's band edges of '$run'" \
        "on the extracted VCO at every corner, on commit $commit." \
        "W is the narrower width of bands 7 and 8 over the mean band step, the" \
        "distance between the centres of bands 0 and 15 divided by 15. A band W" \
        "steps wide overlaps a band d steps away by (W - d)/W. The column least" \
        "is the bench's overlap_min_pct of the unpatched VCO, and the last two" \
        "give the measured overlap of its bands 7 and 2 (5 codes apart) and 7 and" \
        "4 (3 codes apart). Every figure is a percentage but W." \
        ""]
    lappend lines [string trimright [format "%-9s %-9s %-6s %-8s %-8s %-8s %-8s" corner least W (W-5)/W (W-3)/W "7 and 2" "7 and 4"]]
    dict for {name figures} $study {
        lappend lines [string trimright [format "%-9s %-9.2f %-6.2f %-8.1f %-8.1f %-8.1f %-8.1f" $name [dict get $figures least] \
            [dict get $figures width] [dict get $figures expected 5] [dict get $figures expected 3] \
            [dict get $figures measured 5] [dict get $figures measured 3]]]
    }
    lassign [least $study $d] name value
    set width [dict get $study $name width]
    lappend lines ""
    if {$value < $row} {
        lappend lines [format "With d = %d the least expected overlap is %.1f%%, at %s (W = %.2f)," $d $value $name $width] \
            [format "below the %g%% row of band_overlap, so the row is expected to fail there." $row]
    } else {
        lappend lines [format "With d = %d the least expected overlap is %.1f%%, at %s (W = %.2f)," $d $value $name $width] \
            [format "at or above the %g%% row of band_overlap, so the row is expected to" $row] \
            "hold and this fault to go uncaught."
    }
    return [join $lines \n]
}

# Put the block into a patch between its opening lines and the diff
proc msb::rewrite {path block} {
    variable marker
    if {[catch {hopcoil::slurp $path MSB "msb threshold"} text]} {
        fail "cannot read the patch $path"
    }
    set lines [split $text \n]
    set start [lsearch -glob $lines "$marker*"]
    set diff [lsearch -glob $lines {--- *}]
    if {$diff < 0} {
        fail "$path holds no diff"
    }
    if {$start < 0} {
        set start $diff
    } elseif {$start > $diff} {
        fail "$path has its figures after the diff"
    }
    set head [lrange $lines 0 $start-1]
    if {[llength $head] > 0 && [lindex $head end] ne ""} {
        lappend head ""
    }
    set text [join [concat $head [split $block \n] [list ""] [lrange $lines $diff end]] \n]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Name the commit, and say so when the sources differ from it
proc msb::commit {} {
    variable root
    variable sources
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "cannot read the commit of $root: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no -- {*}$sources} changes]} {
        fail "cannot read the state of $root: $changes"
    }
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc msb::main {arguments} {
    variable root
    variable folder
    variable run
    variable built
    variable faults
    set write 0
    foreach word $arguments {
        switch -- $word {
            -write {
                set write 1
            }
            default {
                fail "unknown argument '$word'; the only option is -write"
            }
        }
    }
    cd $root
    set corners [lmap corner [hopcoil::corners::read signoff/hopcoil.limits.toml] {dict get $corner name}]
    set row [dict get [hopcoil::tank::rows signoff/hopcoil.limits.toml] band_overlap]
    say "reading the tune logs of [join $corners {, }] in $folder"
    set study [study $folder $corners $built]
    set commit [commit]
    foreach {fault d} $faults {
        set block [block $study $d $row $run $commit]
        if {$write} {
            rewrite [file join tests faults $fault.patch] $block
            say "wrote the figures into tests/faults/$fault.patch"
        } else {
            say "figures of tests/faults/$fault.patch:\n$block\n"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {msb::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
