#!/usr/bin/env tclsh
# Mismatch samples of the cal bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hopcoil
source [file join $root signoff runs.tcl]

namespace eval calmc {
    variable options [dict create -run build/cal_mc -samples "" -corner tt -target 2.4 \
        -row cal_error_mc -limits [file join $::root signoff hopcoil.limits.toml]]
}

proc calmc::fail {message} {
    return -code error -errorcode {HOPCOIL CALMC} $message
}

# Read every sample's log, in sample order
proc calmc::samples {run corner target count} {
    set folder [file join $run spec cal]
    if {![file isdirectory $folder]} {
        fail "$folder holds no cal runs"
    }
    set found [glob -nocomplain -tails -directory $folder -type d [runs::folder "$corner target_ghz=$target sample *"]]
    if {[llength $found] != $count} {
        fail "$folder holds [llength $found] sample runs at $corner and $target GHz, not $count"
    }
    set samples {}
    for {set k 1} {$k <= $count} {incr k} {
        set log [file join $folder [runs::folder "$corner target_ghz=$target sample $k"] command.log]
        lappend samples [dict replace [runs::cal_log $log] sample $k]
    }
    return $samples
}

# Pick the sample of largest error, the first of equal ones
proc calmc::worst {samples} {
    set worst {}
    foreach sample $samples {
        if {$worst eq "" || [dict get $sample error_pct] > [dict get $worst error_pct]} {
            set worst $sample
        }
    }
    return $worst
}

# Count the samples that settled on each code
proc calmc::histogram {samples} {
    set counts {}
    foreach sample $samples {
        dict incr counts [dict get $sample code]
    }
    return [lsort -integer -stride 2 -index 0 $counts]
}

# Find the bound of the row that the samples stand for
proc calmc::bound {limits name} {
    foreach row [runs::spec $limits] {
        if {[dict get $row name] eq $name} {
            if {[dict get $row side] ne "max"} {
                fail "row $name of $limits has no max"
            }
            return [dict get $row bound]
        }
    }
    fail "$limits has no row $name"
}

# Print the summary of the samples
proc calmc::report {options} {
    set count [dict get $options -samples]
    if {![string is integer -strict $count] || $count < 1} {
        fail "-samples must be a whole number of at least 1, not '$count'"
    }
    set limit [bound [dict get $options -limits] [dict get $options -row]]
    set target [dict get $options -target]
    set corner [dict get $options -corner]
    puts "cal-mc: reading $count sample runs at $corner and $target GHz in [dict get $options -run]"
    flush stdout
    set samples [samples [dict get $options -run] $corner $target $count]

    set worst [worst $samples]
    puts [format "worst error: %.4g%% in sample %d (code %d, offset %+.4g%%)" [dict get $worst error_pct] \
        [dict get $worst sample] [dict get $worst code] [dict get $worst offset_pct]]
    set over 0
    foreach sample $samples {
        if {[dict get $sample error_pct] > $limit} {
            incr over
        }
    }
    puts "samples over the $limit% of row [dict get $options -row]: $over of $count"
    puts "codes:"
    foreach {code number} [histogram $samples] {
        puts [format "  code %2d  %4d  %s" $code $number [string repeat # [expr {int(ceil(60.0 * $number / $count))}]]]
    }
}

# Read the options and run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options $calmc::options
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: cal_mc.tcl ?-option value ...? with options [join [dict keys $options] {, }]"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "cal-mc: unknown option $name (known: [join [dict keys $options] {, }])"
            exit 2
        }
        dict set options $name $value
    }
    if {[catch {calmc::report $options} message]} {
        puts stderr "cal-mc: $message"
        exit 1
    }
}
