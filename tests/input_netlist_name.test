# Bad input: subcircuit names that break the netlist
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_netlist_name]
set sizes [file join $work sizes.tcl]
hopcoil::sizes::write $sizes "tests/input_netlist_name.test" \
    [dict create spiral [dict create N 4 Z 16 L1 230 L2 230 w 13.6 s 1.6 freq 2.4e9]]
set out [file join $work model.spice]

# Run the netlist with one name into a file that holds an older netlist
proc named {name} {
    set channel [open $::out w]
    puts -nonewline $channel "* older\n"
    close $channel
    lassign [hopcoil_run netlist -sizes $::sizes -name $name -out $::out] status output
    puts "netlist -name '$name': exit $status: [lindex [split $output \n] 0]"
    set channel [open $::out r]
    set after [read $channel]
    close $channel
    list [expr {$status != 0}] [string match "*-name*" $output] [expr {$after eq "* older\n"}]
}

test input-netlist-name-empty "an empty name is refused" -body {
    named ""
} -result {1 1 1}
test input-netlist-name-space "a name with a space is refused" -body {
    named "a b"
} -result {1 1 1}
test input-netlist-name-good "a plain name is written on the subcircuit line" -body {
    lassign [hopcoil_run netlist -sizes $sizes -name coil_2 -out $out] status output
    set channel [open $out r]
    set first [lindex [split [read $channel] \n] 0]
    close $channel
    list $status $first
} -result {0 {.subckt coil_2 a b sub}}

cleanupTests
