# Bad input: a word in the paper's fixtures
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_paper_fixture]

# Copy a fixture with one value replaced by a word
proc spoiled {name old new} {
    set channel [open [file join $::root tests fixtures $name] r]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {
        error "$name holds no '$old'"
    }
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $old $new] $text]
    close $channel
    return $path
}

# Fail the run after a minute, since the old reader printed the word only after every search
proc paper_run {args} {
    set started [clock seconds]
    set status [catch {exec timeout 60 [file join $::root bin hopcoil] paper {*}$args 2>@1} output]
    puts "paper $args: exit $status after [expr {[clock seconds] - $started}] s: [lindex [split $output \n] end]"
    return [list $status $output]
}

test input-paper-table-word "a word as a measured Q in Table 1 is refused naming file, line and value" -body {
    set table [spoiled paper_table1.csv 1.6,300,320,5.24,5.3,5.02 1.6,300,320,5.24,5.3,high]
    lassign [paper_run -table $table] status output
    list [expr {$status != 0}] [string match "*measured_q on line 5 of *paper_table1.csv is not a number: 'high'*" $output]
} -result {1 1}

test input-paper-optimum-word "a word in the free optimum is refused" -body {
    set optimum [spoiled paper_free_optimum.csv L1,344.7,um L1,wide,um]
    lassign [paper_run -optimum $optimum] status output
    list [expr {$status != 0}] [string match "*value on line 5 of *paper_free_optimum.csv is not a number: 'wide'*" $output]
} -result {1 1}

test input-paper-table-column "a Table 1 fixture without the measured column is refused" -body {
    set table [spoiled paper_table1.csv ,measured_q ,measured]
    lassign [paper_run -table $table] status output
    list [expr {$status != 0}] [string match "*has no column measured_q*" $output]
} -result {1 1}

cleanupTests
