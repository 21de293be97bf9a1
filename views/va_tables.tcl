#!/usr/bin/env tclsh
# Verilog-A table generator

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hopcoil

namespace eval vatables {
    variable root $::root
    variable bands 16
    variable columns {state band vtune_v f_ghz swing_vpk idd_ma}
    variable usage "usage: tclsh views/va_tables.tcl -ends DIR -cal DIR -runs TEXT \[-out FILE\] \[-corners FILE\]"
}

# Stop with a message
proc vatables::fail {message} {
    return -code error -errorcode {HOPCOIL VATABLES} "va tables: $message"
}

# Print one progress line
proc vatables::say {line} {
    puts $line
    flush stdout
}

# Read the options
proc vatables::options {arguments} {
    variable root
    variable usage
    set options [dict create -out [file join $root views hopcoil_vco_tables.vams] \
        -corners [file join $root signoff hopcoil.limits.toml]]
    if {[llength $arguments] % 2 != 0} {
        fail "every option takes one value\n$usage"
    }
    foreach {name value} $arguments {
        if {$name ni {-ends -cal -runs -out -corners}} {
            fail "unknown option '$name'\n$usage"
        }
        if {$value eq ""} {
            fail "$name is empty\n$usage"
        }
        dict set options $name $value
    }
    foreach name {-ends -cal -runs} {
        if {![dict exists $options $name]} {
            fail "$name is missing\n$usage"
        }
    }
    return $options
}

# Check that a run was on the extraction at its corner
#
# The tune bench's log names the corner on its first line, and a line
# that says the netlist is an extraction.
proc vatables::check_log {folder corner} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        fail "cannot read $path, the log of the run at $corner"
    }
    set text [hopcoil::slurp $path VATABLES "va tables"]
    set first [lindex [split $text \n] 0]
    if {![string match "tune bench at corner $corner (*" $first]} {
        fail "line 1 of $path is '$first', not the tune bench at corner $corner"
    }
    if {![regexp -line {^netlist: an extraction} $text]} {
        fail "$path is not a run on the extracted VCO, since it has no line 'netlist: an extraction'"
    }
}

# Read one tune table strictly
#
# Returns a dict from band to a dict from vtune to {f_ghz swing_vpk
# idd_ma}. Each figure must be a finite positive number, and the states
# must count up from 0.
proc vatables::table {path} {
    variable columns
    variable bands
    if {![file readable $path]} {
        fail "cannot read the table $path"
    }
    set lines [split [string trimright [hopcoil::slurp $path VATABLES "va tables"] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        fail "line 1 of $path is '[string trim [lindex $lines 0]]', not the header '[join $columns]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $columns]} {
            fail "line $number of $path is garbled: it has [llength $words] fields, not [llength $columns]: '$line'"
        }
        lassign $words state band
        foreach name {state band} value [list $state $band] {
            if {![string is digit -strict $value]} {
                fail "line $number of $path gives $name '$value', not a whole number"
            }
        }
        if {[scan $state %d] != $number - 2} {
            fail "line $number of $path is state $state, not state [expr {$number - 2}]"
        }
        set band [scan $band %d]
        if {$band >= $bands} {
            fail "line $number of $path gives band $band, past band [expr {$bands - 1}]"
        }
        set figures {}
        foreach name [lrange $columns 2 end] value [lrange $words 2 end] {
            if {![hopcoil::finite $value]} {
                fail "line $number of $path gives $name '$value', not a finite number"
            }
            if {$value <= 0} {
                fail "line $number of $path gives $name $value, not a positive number"
            }
            lappend figures [expr {double($value)}]
        }
        set figures [lassign $figures tune]
        if {[dict exists $rows $band $tune]} {
            fail "line $number of $path gives band $band at vtune $tune V a second time"
        }
        dict set rows $band $tune [list $number {*}$figures]
    }
    if {[dict size $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

# Read both ends of every band at one corner
proc vatables::ends {folder} {
    variable bands
    set path [file join $folder tune_states.txt]
    set rows [table $path]
    for {set band 0} {$band < $bands} {incr band} {
        if {![dict exists $rows $band]} {
            fail "$path has no row of band $band"
        }
        if {[dict size [dict get $rows $band]] != 2} {
            fail "$path gives band $band at [dict size [dict get $rows $band]] values of vtune, not at its two ends"
        }
    }
    return $rows
}

# Read every band at the calibration voltage at one corner
proc vatables::middle {folder} {
    variable bands
    set path [file join $folder tune_states.txt]
    set rows [table $path]
    for {set band 0} {$band < $bands} {incr band} {
        if {![dict exists $rows $band]} {
            fail "$path has no row of band $band"
        }
    }
    return $rows
}

# Hold every band of a table to the given values of vtune
proc vatables::points {path rows tunes} {
    dict for {band found} $rows {
        dict for {tune values} $found {
            if {$tune ni $tunes} {
                fail "line [lindex $values 0] of $path gives band $band at vtune $tune V, not at [join $tunes { or }] V as the first corner's table"
            }
        }
    }
}

# Write one table function
#
# The function returns a figure of one corner and band at tabulated
# point 0, 1 or 2 of vtune.
proc vatables::function {name column names figures} {
    variable bands
    set lines [list "analog function real $name;" \
        "    input index, code, point;" \
        "    integer index, code, point;" \
        "    begin" \
        "        $name = 0;" \
        "        case (index)"]
    set index 0
    foreach corner $names {
        lappend lines "            // $corner" "            $index: case (code)"
        for {set band 0} {$band < $bands} {incr band} {
            lassign [lmap values [dict get $figures $corner $band] {format %.6g [lindex $values $column]}] low middle high
            lappend lines "                $band: $name = point == 0 ? $low : point == 1 ? $middle : $high;"
        }
        lappend lines "            endcase"
        incr index
    }
    lappend lines "        endcase" "    end" "endfunction"
    return [join $lines \n]
}

# Read the runs and write the include
proc vatables::main {arguments} {
    variable bands
    set options [options $arguments]
    set corners [hopcoil::corners::read [dict get $options -corners]]
    set names [lmap corner $corners {dict get $corner name}]
    say "va tables: corners [join $names {, }] from [dict get $options -corners]"

    # Read both runs at every corner
    set read {}
    foreach corner $names {
        foreach {option mode} {-ends ends -cal middle} {
            set folder [file join [dict get $options $option] $corner]
            if {![file isdirectory $folder]} {
                fail "the run in [dict get $options $option] has no corner $corner, since $folder is missing"
            }
            check_log $folder $corner
            dict set read $corner $mode [list [file join $folder tune_states.txt] [$mode $folder]]
        }
        say "va tables: read both tables of $corner"
    }

    # Take the values of vtune from the first corner's tables
    set first [lindex $names 0]
    lassign [dict get $read $first ends] path rows
    lassign [lsort -real [dict keys [dict get $rows 0]]] low high
    lassign [dict get $read $first middle] path rows
    set middle [lindex [dict keys [dict get $rows 0]] 0]
    if {!($low < $middle && $middle < $high)} {
        fail "$path holds vtune at $middle V, not between the ends at $low and $high V"
    }
    foreach corner $names {
        points {*}[dict get $read $corner ends] [list $low $high]
        points {*}[dict get $read $corner middle] [list $middle]
    }
    say [format "va tables: vtune at %.6g, %.6g and %.6g V" $low $middle $high]

    # Collect each band's figures at the three points
    set figures {}
    foreach corner $names {
        set ends [lindex [dict get $read $corner ends] 1]
        set rows [lindex [dict get $read $corner middle] 1]
        for {set band 0} {$band < $bands} {incr band} {
            dict set figures $corner $band [lmap {part tune} [list $ends $low $rows $middle $ends $high] {
                lrange [dict get $part $band $tune] 1 end
            }]
        }
    }

    # Write the include through a temporary name
    set choices [join [lmap name $names index [lsearch -all $names *] {string cat "name == \"$name\" ? $index : "}] ""]
    set lines [list "// Generated by views/va_tables.tcl from the tune bench tables of [dict get $options -runs]; do not edit" \
        "// Both ends of vtune from [dict get $options -ends], the calibration voltage from [dict get $options -cal]" \
        "" \
        "`define HOPCOIL_CORNER_INDEX(name) ($choices-1)" \
        [format "`define HOPCOIL_VTUNE_LOW %.6g" $low] \
        [format "`define HOPCOIL_VTUNE_CAL %.6g" $middle] \
        [format "`define HOPCOIL_VTUNE_HIGH %.6g" $high] \
        "" \
        [function hopcoil_f_ghz 0 $names $figures] \
        "" \
        [function hopcoil_swing_vpk 1 $names $figures] \
        "" \
        [function hopcoil_idd_ma 2 $names $figures]]
    hopcoil::write_file [dict get $options -out] "[join $lines \n]\n" VATABLES "va tables"
    say "va tables: wrote [dict get $options -out]"
}

if {[catch {vatables::main $argv} message]} {
    puts stderr $message
    exit 1
}
