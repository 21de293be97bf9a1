# Bad input: a design frequency above every spiral's self-resonance
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_spiral_freq]
set out [file join $work sizes.tcl]
set before "# an older size file that must stay as it was\n"
set channel [open $out w]
puts -nonewline $channel $before
close $channel

puts "input_spiral_freq: hopcoil spiral -freq 1e15 into $out"
lassign [hopcoil_run spiral -freq 1e15 -inductance 7e-9 -max-side 250 -out $out] status output
puts $output

test input-spiral-freq-refused "a spiral with Q at or below 0, or above its self-resonance, is refused" -body {
    list [expr {$status != 0}] [string match "*-freq 1e15*" $output] [string match "*resonates*" $output]
} -result {1 1 1}

test input-spiral-freq-file-kept "the size file is left as it was" -body {
    set channel [open $out r]
    set after [read $channel]
    close $channel
    expr {$after eq $before}
} -result 1

cleanupTests
