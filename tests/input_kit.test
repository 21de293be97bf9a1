# Bad input: a kit named by PDK in the environment
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_kit]
set sizes [file join $work sizes.tcl]
hopcoil::sizes::write $sizes "tests/input_kit.test" \
    [dict create spiral [dict create N 4 Z 16 L1 230 L2 230 w 13.6 s 1.6 freq 2.4e9]]

# Run a command with PDK=nokit in the environment
proc with_nokit {args} {
    set saved $::env(PDK)
    set ::env(PDK) nokit
    lassign [hopcoil_run {*}$args] status output
    set ::env(PDK) $saved
    puts "PDK=nokit [lindex $args 0]: exit $status: [lindex [split $output \n] 0]"
    return [list $status $output]
}

# Name every command that reads the kit, with the rest of its options
set readers [dict create stack {} model [list -sizes $sizes] netlist [list -sizes $sizes] \
    spiral [list -inductance 7e-9 -max-side 250 -out [file join $work spiral.tcl]] \
    tank [list -sizes $sizes] check-layout [list -sizes $sizes]]

dict for {command rest} $readers {
    test input-kit-env-$command "$command reads the kit from PDK and refuses nokit" -body {
        lassign [with_nokit $command {*}$rest] status output
        list [expr {$status != 0}] [string match "*'nokit' (from PDK in the environment)*" $output]
    } -result {1 1}
}

test input-kit-option-first "-kit takes precedence over PDK" -body {
    lassign [with_nokit model -sizes $sizes -kit sky130A] status output
    list $status [regexp {q = [0-9.]+} $output]
} -result {0 1}

test input-kit-option-wrong "-kit nokit is refused naming it" -body {
    lassign [hopcoil_run stack -kit nokit] status output
    list [expr {$status != 0}] [string match "*-kit 'nokit'*" $output]
} -result {1 1}

cleanupTests
