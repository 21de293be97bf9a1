# Tests of the summary of make cal-mc
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root signoff cal_mc.tcl]

set work [scratch cal_mc]
puts "cal_mc: scratch runs in $work"

# Write the logs of a run of samples, each given as {code offset}
proc samples_run {name samples} {
    set run [file join $::work $name]
    set k 0
    foreach sample $samples {
        incr k
        lassign $sample code offset
        set folder [file join $run spec cal tt_target_ghz_2.4_sample_$k]
        file mkdir $folder
        set channel [open [file join $folder command.log] w]
        puts $channel "cal bench at corner tt (27 C, vdd 1.8 V)"
        puts $channel "code = $code"
        puts $channel "f_cal_ghz = [expr {2.4 * (1 + $offset / 100.0)}]"
        puts $channel "offset_pct = $offset"
        puts $channel "error_pct = [expr {abs($offset)}]"
        puts $channel "reach_pct = 1.2"
        close $channel
    }
    return $run
}

# Run the summary and return its status and output
proc summary {run count} {
    set status [catch {exec tclsh [file join $::root signoff cal_mc.tcl] -run $run -samples $count 2>@1} output]
    return [list $status $output]
}

test cal-mc-summary "the summary gives the worst error, the samples over the row and the codes" -body {
    lassign [summary [samples_run summary {{5 0.1} {4 -0.8} {5 0.3}}] 3] status output
    list $status [regexp {worst error: 0.8% in sample 2 \(code 4, offset -0.8%\)} $output] \
        [regexp {over the 1.5% of row cal_error_mc: 0 of 3} $output] \
        [regexp {code  4     1 } $output] [regexp {code  5     2 } $output]
} -result {0 1 1 1 1}

test cal-mc-worst-first "the larger of two errors wins when it comes first" -body {
    dict get [calmc::worst [calmc::samples [samples_run first {{4 0.9} {5 -0.2}}] tt 2.4 2]] sample
} -result 1

test cal-mc-worst-second "the larger of two errors wins when it comes second" -body {
    dict get [calmc::worst [calmc::samples [samples_run second {{5 -0.2} {4 0.9}}] tt 2.4 2]] sample
} -result 2

test cal-mc-over-row "a sample just past the row is counted over it, and one at the row is not" -body {
    lassign [summary [samples_run over {{5 1.5} {6 -1.501}}] 2] status output
    list $status [regexp {over the 1.5% of row cal_error_mc: 1 of 2} $output]
} -result {0 1}

test cal-mc-missing-log "a sample without its log stops the summary naming the log" -body {
    set run [samples_run missing {{5 0.1} {5 0.2}}]
    file delete [file join $run spec cal tt_target_ghz_2.4_sample_2 command.log]
    lassign [summary $run 2] status output
    list $status [string match "*cannot read the cal run's log [file join $run spec cal tt_target_ghz_2.4_sample_2 command.log]*" $output]
} -result {1 1}

test cal-mc-garbled-figure "a garbled error stops the summary naming the log and line" -body {
    set run [samples_run garbled {{5 0.1} {5 0.2}}]
    set log [file join $run spec cal tt_target_ghz_2.4_sample_1 command.log]
    set channel [open $log w]
    puts $channel "code = 5\nf_cal_ghz = 2.4\noffset_pct = 0.1\nerror_pct = 0.1%\nreach_pct = 1.2"
    close $channel
    lassign [summary $run 2] status output
    list $status [string match "*$log line 4 gives error_pct as '0.1%', not a number*" $output]
} -result {1 1}

test cal-mc-missing-figure "a log without its code stops the summary" -body {
    set run [samples_run no_code {{5 0.1}}]
    set log [file join $run spec cal tt_target_ghz_2.4_sample_1 command.log]
    set channel [open $log w]
    puts $channel "f_cal_ghz = 2.4\noffset_pct = 0.1\nerror_pct = 0.1\nreach_pct = 1.2"
    close $channel
    lassign [summary $run 1] status output
    list $status [string match "*$log gives no code*" $output]
} -result {1 1}

test cal-mc-count "a run of fewer samples than asked for stops the summary" -body {
    lassign [summary [samples_run count {{5 0.1} {5 0.2}}] 3] status output
    list $status [string match "*holds 2 sample runs at tt and 2.4 GHz, not 3*" $output]
} -result {1 1}

test cal-mc-no-run "a folder without cal runs stops the summary" -body {
    lassign [summary [file join $work nothing] 3] status output
    list $status [string match "*holds no cal runs*" $output]
} -result {1 1}

test cal-mc-bad-count "a count that is no whole number stops the summary" -body {
    lassign [summary [samples_run bad_count {{5 0.1}}] three] status output
    list $status [string match "*-samples must be a whole number*" $output]
} -result {1 1}

cleanupTests
