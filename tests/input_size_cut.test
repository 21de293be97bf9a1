# Bad input: a size file cut short inside a number
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_size_cut]
set whole [file join $work whole.tcl]
hopcoil::sizes::write $whole "tests/input_size_cut.test" \
    [dict create spiral [dict create N 4 Z 16 L1 230 L2 230 w 6.69 s 1.6 freq 2.4e9]]

# Cut the file just after the 6 of w 6.69
set channel [open $whole r]
set text [read $channel]
close $channel
set cut [file join $work cut.tcl]
set channel [open $cut w]
puts -nonewline $channel [string range $text 0 [expr {[string first "set spiral(w) 6.69" $text] + 14}]]
close $channel
puts "input_size_cut: $cut ends with '[lindex [split [string trim [read [set c [open $cut]]]] \n] end]'"
close $c

set listing [file join $work listing.spice]
set channel [open $listing w]
puts -nonewline $channel "* an older netlist that must stay as it was\n"
close $channel

test input-size-cut-model "model refuses the cut file naming it" -body {
    lassign [hopcoil_run model -sizes $cut] status output
    puts "model: exit $status: $output"
    list [expr {$status != 0}] [string match "*cut.tcl*cut short*" $output]
} -result {1 1}

test input-size-cut-netlist "netlist refuses the cut file and leaves its output as it was" -body {
    lassign [hopcoil_run netlist -sizes $cut -out $listing] status output
    puts "netlist: exit $status: $output"
    set channel [open $listing r]
    set after [read $channel]
    close $channel
    list [expr {$status != 0}] [string match "*cut.tcl*cut short*" $output] [string match "* an older netlist*" $after]
} -result {1 1 1}

test input-size-whole-model "the whole file is read" -body {
    lassign [hopcoil_run model -sizes $whole] status output
    list $status [regexp {q = [0-9.]+} $output]
} -result {0 1}

cleanupTests
