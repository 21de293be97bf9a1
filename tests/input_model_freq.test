# Bad input: no -freq on a size file made at 5 GHz
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_model_freq]
set sizes [file join $work sizes.tcl]
hopcoil::sizes::write $sizes "tests/input_model_freq.test" \
    [dict create spiral [dict create N 3 Z 12 L1 150 L2 150 w 8 s 1.6 freq 5e9]]

# Take the printed Q of a run
proc printed_q {args} {
    lassign [hopcoil_run {*}$args] status output
    if {$status != 0 || ![regexp {(?n)^q = (\S+)$} $output -> q]} {
        return "failed: $output"
    }
    return $q
}

set default [printed_q model -sizes $sizes]
set at_5 [printed_q model -sizes $sizes -freq 5e9]
set at_2_4 [printed_q model -sizes $sizes -freq 2.4e9]
puts "input_model_freq: Q without -freq $default, at 5 GHz $at_5, at 2.4 GHz $at_2_4"

test input-model-freq-default "model takes the size file's own frequency" -body {
    list [expr {$default eq $at_5}] [expr {$default ne $at_2_4}]
} -result {1 1}

test input-netlist-freq-default "netlist takes the size file's own frequency" -body {
    lassign [hopcoil_run netlist -sizes $sizes] status default_text
    lassign [hopcoil_run netlist -sizes $sizes -freq 5e9] status_5 text_5
    list $status $status_5 [expr {$default_text eq $text_5}]
} -result {0 0 1}

test input-model-freq-missing "a size file without spiral(freq) needs -freq" -body {
    set bare [file join $work bare.tcl]
    hopcoil::sizes::write $bare "tests/input_model_freq.test" \
        [dict create spiral [dict create N 3 Z 12 L1 150 L2 150 w 8 s 1.6]]
    lassign [hopcoil_run model -sizes $bare] status output
    list [expr {$status != 0}] [string match "*has no spiral(freq)*" $output]
} -result {1 1}

cleanupTests
