# Icarus tests of the band-select FSM

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch band_select]
set tables 0
set testbench [file join $root tests rtl band_select_tb.v]
set design [file join $root rtl band_select.v]

# Take the bench setting from the cal bench and scale it to silicon
set settings [hopcoil::cosim::settings [file join $root rtl band_select.tcl]]
set bench [dict remove $settings ref_period_ns]
set silicon [dict remove [hopcoil::cosim::silicon $settings] ref_period_ns]
set period(bench) [dict get $settings ref_period_ns]
set period(silicon) [dict get [hopcoil::cosim::silicon $settings] ref_period_ns]

# Convert a count at the full window to GHz, the same in both settings
#
# The bench counts both edges over WINDOW cycles, so a band of f GHz
# counts f times this many nanoseconds.
set span [expr {2.0 * [dict get $settings WINDOW] * [dict get $settings ref_period_ns]}]

# Report progress as the tests run
proc report {text} {
    puts "band-select: $text"
    flush stdout
}

# Find a tool of Icarus or fail naming it
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH; the band-select tests need Icarus Verilog (iverilog and vvp)"
    }
    return [lindex $path 0]
}

# Compile the testbench once for each set of parameters
proc compile {name parameters} {
    set program [file join $::folder $name.vvp]
    if {[info exists ::compiled($name)]} {
        return $program
    }
    set options {}
    dict for {key value} $parameters {
        lappend options -P band_select_tb.$key=$value
    }
    set iverilog [tool iverilog]
    if {[catch {exec $iverilog -g2012 -o $program {*}$options $::testbench $::design 2>@1} output]} {
        error "iverilog failed on $name: $output"
    }
    set ::compiled($name) 1
    return $program
}

# Write a band table from the counts of the 16 bands
proc table {counts} {
    set path [file join $::folder band[incr ::tables].bands]
    set channel [open $path w]
    puts $channel "# GHz of bands 0 to 15, written by band_select.test"
    foreach count $counts {
        puts $channel [format %.6f [expr {$count / $::span}]]
    }
    close $channel
    return $path
}

# Run vvp and return its exit status and output
proc simulate {program arguments} {
    set vvp [tool vvp]
    set status [catch {exec $vvp -n $program {*}$arguments 2>@1} output]
    return [list $status $output]
}

# Read the printed trace strictly
#
# Every line must be one the testbench prints, and exactly one result
# line must come last.
proc parse {output} {
    set run [dict create bands {} starts {} windows {} resets {} held {} flags {} dones {}]
    set time {([0-9]+\.[0-9]{3})}
    set lines [split [string trimright $output \n] \n]
    foreach line $lines {
        if {[dict exists $run result]} {
            error "line after the result line: $line"
        }
        if {[regexp {^settings ((?:\w+=\S+ ?)+)$} $line -> pairs]} {
            foreach pair $pairs {
                lassign [split $pair =] key value
                dict set run settings $key $value
            }
        } elseif {[regexp "^band time=$time band=(\[0-9\]+)\$" $line -> at band]} {
            dict lappend run bands [list $at $band]
        } elseif {[regexp "^start time=$time\$" $line -> at]} {
            dict lappend run starts $at
        } elseif {[regexp "^window time=$time step=(\[0-5\]) band=(\[0-9\]+) cycles=(\[0-9\]+) count=(\[0-9\]+) decision=(keep|drop|up|down|found|neighbour) next=(\[0-9\]+)\$" \
                $line -> at step band cycles count decision next]} {
            dict lappend run windows [dict create time $at step $step band $band cycles $cycles count $count \
                decision $decision next $next]
        } elseif {[regexp "^reset time=$time step=(\[0-9\]+) band=(\[0-9\]+) done=(\[01\]) out_of_range=(\[01\])\$" \
                $line -> at step band done flag]} {
            dict lappend run resets [dict create time $at step $step band $band done $done out_of_range $flag]
        } elseif {[regexp "^reset held time=$time band=(\[0-9\]+) done=(\[01\]) out_of_range=(\[01\])\$" \
                $line -> at band done flag]} {
            dict lappend run held [dict create time $at band $band done $done out_of_range $flag]
        } elseif {[regexp "^out_of_range time=$time value=(\[01\])\$" $line -> at flag]} {
            dict lappend run flags [list $at $flag]
        } elseif {[regexp "^oscillator stopped time=$time\$" $line -> at]} {
            dict set run stopped $at
        } elseif {[regexp "^done time=$time code=(\[0-9\]+) out_of_range=(\[01\])\$" $line -> at code flag]} {
            dict lappend run dones [dict create time $at code $code out_of_range $flag]
        } elseif {[regexp "^result code=(\[0-9\]+) out_of_range=(\[01\]) done_at_ns=$time\$" $line -> code flag at]} {
            dict set run result [dict create code $code out_of_range $flag done_at $at]
        } else {
            error "unparsed line of the testbench: $line"
        }
    }
    if {![dict exists $run settings]} {
        error "no settings line in the testbench's output"
    }
    if {![dict exists $run result]} {
        error "no result line in the testbench's output"
    }
    return $run
}

# Run one case, failing unless the testbench ends with a result
proc run {setting counts target args} {
    set program [compile $setting [set ::$setting]]
    set bands [table $counts]
    lassign [simulate $program [list +bands=$bands +ref_ns=$::period($setting) +target=$target {*}$args]] status output
    if {$status != 0} {
        error "vvp stopped with status $status:\n$output"
    }
    set run [parse $output]
    dict set run counts $counts
    dict set run setting $setting
    return $run
}

# List the windows as step, band, cycles, count, decision and next band
proc rows {run {after -1}} {
    set rows {}
    foreach window [dict get $run windows] {
        if {[dict get $window time] > $after} {
            lappend rows [lmap key {step band cycles count decision next} {dict get $window $key}]
        }
    }
    return $rows
}

# Name every window whose count is more than one from its band's edges
#
# A window of W cycles holds f·W·T_ref edges of the divided clock, twice
# that when both edges count.
proc stray {run} {
    set settings [dict get $run settings]
    set edges [expr {[dict get $settings both_edges] ? 2.0 : 1.0}]
    set strays {}
    foreach window [dict get $run windows] {
        set band [dict get $window band]
        set frequency [expr {[lindex [dict get $run counts] $band] / $::span}]
        set expected [expr {$edges * $frequency * [dict get $window cycles] * [dict get $settings ref_ns] \
            / [dict get $settings ratio]}]
        if {abs([dict get $window count] - $expected) > 1.0 + 1e-9} {
            lappend strays [format "step %d band %d: count %d against %.3f" [dict get $window step] $band \
                [dict get $window count] $expected]
        }
    }
    return $strays
}

# Return the code whose count is nearest the target, the lower on a tie
proc nearest {counts target} {
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([lindex $counts $code] - $target) < abs([lindex $counts $best] - $target)} {
            set best $code
        }
    }
    return $best
}

# Find the first rising reference edge of the bench setting after a time
proc sampled {at} {
    set period $::period(bench)
    return [expr {$period / 2.0 + $period * (floor(($at - $period / 2.0) / $period) + 1)}]
}

# Name each change of out_of_range by the event that it came with
#
# A change comes at a reset, with a done, or on the edge at which the
# FSM takes a start, two reference cycles after the edge that samples it.
proc events {run} {
    set resets [list [format %.3f [expr {$::period(bench) / 4.0}]]]
    foreach reset [dict get $run resets] {
        lappend resets [dict get $reset time]
    }
    set dones [lmap done [dict get $run dones] {dict get $done time}]
    set starts [lmap at [dict get $run starts] {
        format %.3f [expr {[sampled $at] + [hopcoil::cosim::latency] * $::period(bench)}]
    }]
    set names {}
    foreach change [dict get $run flags] {
        lassign $change at value
        if {$at in $resets} {
            set event reset
        } elseif {$at in $dones} {
            set event "done [expr {[lsearch $dones $at] + 1}]"
        } elseif {$at in $starts} {
            set event "start [expr {[lsearch $starts $at] + 1}]"
        } else {
            set event "$at ns"
        }
        lappend names "$value at $event"
    }
    return $names
}

# Run a case that must stop, returning its exit status, first error line and whether it printed windows
proc refused {program arguments} {
    lassign [simulate $program $arguments] status output
    set first ""
    regexp -line {^(?:error: |FATAL: ).*$} $output first
    return [list $status $first [regexp -line {^(window|result) } $output]]
}

# Set the count of each band at the full window
#
# Every count is whole, so a full window holds it exactly at any phase.
# A coarse window holds 0.4 of it, which is not whole, so there the
# oscillator's phase picks the count. Bands 7 and 8 (243 and 241) lie one
# count either side of 242, and each end band is three counts from its
# neighbour, so a target one count inside an end is strictly nearer it.
set steps {258 255 253 251 249 247 245 243 241 239 237 235 233 231 229 226}

# Space the counts by five, so that every window, coarse or full, is whole
set fives [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {280 - 5 * $code}}]

# Move band 8 to 240.6 counts, just above the target 240
set skewed [lreplace $steps 8 8 240.6]

report "checks of the tools and of the trace reader"

test band-select-no-iverilog "a PATH without Icarus fails naming iverilog" -body {
    set saved $env(PATH)
    set env(PATH) [file join $folder empty]
    array unset ::auto_execs
    set status [catch {compile no_iverilog $bench} message]
    set env(PATH) $saved
    array unset ::auto_execs
    list $status $message
} -match glob -result {1 {iverilog is not on PATH*}}

test band-select-no-vvp "a PATH without Icarus fails naming vvp" -body {
    set program [compile bench $bench]
    set saved $env(PATH)
    set env(PATH) [file join $folder empty]
    array unset ::auto_execs
    set status [catch {simulate $program {}} message]
    set env(PATH) $saved
    array unset ::auto_execs
    list $status $message
} -match glob -result {1 {vvp is not on PATH*}}

set sample "settings ratio=1 both_edges=1 window=25 short=10 short_steps=4 settle=1 close=1 width=12 ref_ns=2.000000 target=000011110010
band time=0.500 band=8
out_of_range time=0.500 value=0
start time=8.000
window time=217.000 step=5 band=8 cycles=25 count=241 decision=found next=7
done time=217.000 code=7 out_of_range=0"
set last "result code=7 out_of_range=0 done_at_ns=217.000"

test band-select-parse-good "a whole trace is read" -body {
    set run [parse "$sample\n$last"]
    list [dict get $run result] [dict get $run settings ratio] [llength [dict get $run windows]] [dict get $run flags] \
        [dict get $run dones]
} -result {{code 7 out_of_range 0 done_at 217.000} 1 1 {{0.500 0}} {{time 217.000 code 7 out_of_range 0}}}

test band-select-parse-no-result "a trace without its result line fails" -body {
    parse $sample
} -returnCodes error -result "no result line in the testbench's output"

test band-select-parse-no-settings "a trace without its settings line fails" -body {
    parse [join [lrange [split "$sample\n$last" \n] 1 end] \n]
} -returnCodes error -result "no settings line in the testbench's output"

test band-select-parse-garbled-result "a result line with an unknown code fails" -body {
    parse "$sample\nresult code=x out_of_range=0 done_at_ns=217.000"
} -returnCodes error -result "unparsed line of the testbench: result code=x out_of_range=0 done_at_ns=217.000"

test band-select-parse-result-no-flag "a result line without out_of_range fails" -body {
    parse "$sample\nresult code=7 done_at_ns=217.000"
} -returnCodes error -result "unparsed line of the testbench: result code=7 done_at_ns=217.000"

test band-select-parse-garbled-flag "an out_of_range line with an unknown value fails" -body {
    parse [string map {"out_of_range time=0.500 value=0" "out_of_range time=0.500 value=x"} "$sample\n$last"]
} -returnCodes error -result "unparsed line of the testbench: out_of_range time=0.500 value=x"

test band-select-parse-garbled-window "a window line with an unknown decision fails" -body {
    parse [string map {decision=found decision=kept} $sample]
} -returnCodes error -match glob -result "unparsed line of the testbench: window *decision=kept*"

test band-select-parse-after-result "a line after the result line fails" -body {
    parse "$sample\n$last\nresult code=8 out_of_range=0 done_at_ns=219.000"
} -returnCodes error -result "line after the result line: result code=8 out_of_range=0 done_at_ns=219.000"

test band-select-stray-limits "a count 1.1 from its band's edges is named, one exactly 1.0 from them is not" -body {
    set fake [dict create counts [lreplace $steps 8 8 240.9] settings {ratio 1 both_edges 1 ref_ns 2.000000}]
    dict set fake windows [list \
        [dict create step 4 band 8 cycles 25 count 242] \
        [dict create step 5 band 7 cycles 25 count 244] \
        [dict create step 5 band 7 cycles 25 count 242]]
    stray $fake
} -result {{step 4 band 8: count 242 against 240.900}}

report "targets that end on code 0 and code 15"

foreach {name target code} {
    above-band-0 300 0
    just-outside-band-0 259 0
    just-inside-band-0 257 0
    below-band-15 200 15
    just-outside-band-15 225 15
    just-inside-band-15 227 15
} {
    test band-select-$name "target $target ends on code $code after counting it and its neighbour" -body {
        set run [run bench $steps $target]
        set last [lrange [rows $run] end-1 end]
        list [dict get $run result code] [lsort -integer [lmap row $last {lindex $row 1}]] [nearest $steps $target]
    } -result [list $code [expr {$code ? {14 15} : {0 1}}] $code]
}

test band-select-neighbour-of-0 "a count of code 0 below the target still takes code 1 as its neighbour" -body {
    lrange [rows [run bench $steps 300]] end-1 end
} -result {{4 0 25 258 up 1} {5 1 25 255 found 0}}

test band-select-neighbour-of-15 "a count of code 15 above the target still takes code 14 as its neighbour" -body {
    lrange [rows [run bench $steps 200]] end-1 end
} -result {{4 15 25 226 down 14} {5 14 25 229 found 15}}

report "a target exactly between bands 7 and 8, in both orders"

# Place the tie by the phase of the oscillator
#
# Band 8 holds 96.4 edges in a coarse window. A count of 96 lies below
# the target's 96.8 and drops bit 3, so the search finds 7. A count of
# 97 lies above it, so the search finds 8. With the first window
# opening at 15 ns, phases from about 0.10 to 0.18 ns read 97 and phases
# from 0.19 to 0.30 ns read 96, so each phase lies mid-span.
set lower_first [run bench $steps 242 +phase_ns=0.24]
set higher_first [run bench $steps 242 +phase_ns=0.14]

test band-select-tie-found-lower "the search finds 7, counts its neighbour 8 and keeps 7" -body {
    list [lindex [rows $lower_first] 0] [lrange [rows $lower_first] end-1 end] [dict get $lower_first result code]
} -result {{0 8 10 96 drop 4} {{4 7 25 243 up 8} {5 8 25 241 found 7}} 7}

test band-select-tie-found-higher "a coarse count of 97 finds 8, which counts its neighbour 7 and keeps 7" -body {
    list [lindex [rows $higher_first] 0] [lrange [rows $higher_first] end-1 end] [dict get $higher_first result code]
} -result {{0 8 10 97 keep 12} {{4 8 25 241 down 7} {5 7 25 243 neighbour 7}} 7}

report "a coarse decision that goes the wrong way"

# Drop bit 3 on a band above the target
#
# Band 8 at 240.6 counts lies above the target 240, so bit 3 should stay.
# Its coarse window holds 96.24 edges and reads 96, which is not above
# the target's 96, so the search drops the bit and finds 7.
set wrong [run bench $skewed 240 +phase_ns=0.15]

test band-select-coarse-wrong "the coarse window of band 8 drops bit 3 though band 8 runs above the target" -body {
    list [lrange [lindex [rows $wrong] 0] 0 4] [expr {[lindex $skewed 8] > 240}] [lindex [rows $wrong] 3 5]
} -result {{0 8 10 96 drop} 1 7}

test band-select-coarse-corrected "the final comparison counts band 8 again and ends on the nearest code" -body {
    list [lmap row [lrange [rows $wrong] end-1 end] {lrange $row 0 1}] [dict get $wrong result code] [nearest $skewed 240]
} -result {{{4 7} {5 8}} 8 8}

report "a reset in mid-search, then a new start"

# Reset halfway through step 2, on a falling reference edge
set clean [run bench $fives 242 +phase_ns=0.1]
set reads [lmap window [dict get $clean windows] {dict get $window time}]
set middle [expr {([lindex $reads 1] + [lindex $reads 2]) / 2.0}]
set reset_at [expr {$period(bench) * round($middle / $period(bench))}]
set restart_at [expr {$reset_at + 5 * $period(bench)}]
set again [run bench $fives 242 +phase_ns=0.1 +reset_ns=$reset_at +restart_ns=$restart_at]

test band-select-exact-trace "every window of the table in fives is whole" -body {
    rows $clean
} -result {{0 8 10 96 drop 4} {1 4 10 104 keep 6} {2 6 10 100 keep 7} {3 7 10 98 keep 7} {4 7 25 245 up 8} {5 8 25 240 neighbour 8}}

test band-select-reset-in-step-2 "the reset comes during step 2, while band is 6" -body {
    set reset [lindex [dict get $again resets] 0]
    list [dict get $reset step] [dict get $reset band] [llength [rows $again $reset_at]]
} -result {2 6 6}

test band-select-reset-clears "band is 8 and done 0 right after the reset" -body {
    set held [lindex [dict get $again held] 0]
    list [dict get $held band] [dict get $held done]
} -result {8 0}

test band-select-reset-same-trace "after the new start every window is the clean run's" -body {
    expr {[rows $again $restart_at] eq [rows $clean] ? "same" : "clean [rows $clean], again [rows $again $restart_at]"}
} -result same

test band-select-reset-same-result "the new search ends on the clean run's code" -body {
    list [dict get $clean result code] [dict get $again result code]
} -result {8 8}

report "an oscillator that stops"

# Stop the oscillator before its first edge, which comes at 1 ns
test band-select-dead-from-start "an oscillator that never runs reads zero in every window and ends on code 0, out of range" -body {
    set run [run bench $steps 242 +dead_ns=0.5]
    list [dict get $run stopped] [rows $run] [dict get $run result code] [dict get $run result out_of_range]
} -result {0.500 {{0 8 10 0 drop 4} {1 4 10 0 drop 2} {2 2 10 0 drop 1} {3 1 10 0 drop 0} {4 0 25 0 up 1} {5 1 25 0 found 0}} 0 1}

# Stop the oscillator half a reference cycle after step 1 is read, before the next gate opens
set dead_at [expr {[dict get [lindex [dict get $clean windows] 1] time] + $period(bench) / 2.0}]
set stopped [run bench $fives 242 +phase_ns=0.1 +dead_ns=$dead_at]

test band-select-dead-mid-search "an oscillator that stops after step 1 reads zero from step 2 on, not step 1's count of 104" -body {
    list [rows $stopped] [dict get $stopped result code] [dict get $stopped result out_of_range]
} -result {{{0 8 10 96 drop 4} {1 4 10 104 keep 6} {2 6 10 0 drop 5} {3 5 10 0 drop 4} {4 4 25 0 down 3} {5 3 25 0 neighbour 3}} 3 0}

report "out_of_range at the ends of the range"

# Hold out_of_range at each end band's count and one count past it
#
# Band 0 counts 258 and band 15 counts 226 over the full window, at any
# phase, and the settled band's full-window count is checked against them.
foreach {name target code flag} {
    past-band-0 259 0 1
    on-band-0 258 0 0
    past-band-15 225 15 1
    on-band-15 226 15 0
    far-above-band-0 300 0 1
    far-below-band-15 200 15 1
    inside 242 7 0
} {
    test band-select-out-of-range-$name "target $target ends on code $code with out_of_range $flag, which rises with done" -body {
        set run [run bench $steps $target]
        set counted {}
        foreach row [lrange [rows $run] end-1 end] {
            if {[lindex $row 1] == [dict get $run result code]} {
                lappend counted [lindex $row 3]
            }
        }
        list [dict get $run result code] [dict get $run result out_of_range] $counted [events $run]
    } -result [list $code $flag [lindex $steps $code] [expr {$flag ? {{0 at reset} {1 at done 1}} : {{0 at reset}}}]]
}

report "out_of_range over two searches, in both orders"

# Start the second search after the first done, between two reference edges
set next_at 244.0
foreach {name first second codes changes} {
    band-0-then-band-15 300 200 {0 15} {{0 at reset} {1 at done 1} {0 at start 2} {1 at done 2}}
    band-15-then-band-0 200 300 {15 0} {{0 at reset} {1 at done 1} {0 at start 2} {1 at done 2}}
    outside-then-inside 300 242 {0 7} {{0 at reset} {1 at done 1} {0 at start 2}}
    inside-then-outside 242 300 {7 0} {{0 at reset} {1 at done 2}}
} {
    test band-select-two-searches-$name "targets $first then $second end on codes [join $codes { then }], and out_of_range falls at the new start" -body {
        set run [run bench $steps $first +next_ns=$next_at +next_target=$second]
        list [lmap done [dict get $run dones] {dict get $done code}] [events $run]
    } -result [list $codes $changes]
}

test band-select-out-of-range-reset "a reset after an out-of-range done lowers out_of_range at once, and the new search raises it again" -body {
    set run [run bench $steps 300 +reset_ns=240 +restart_ns=250]
    list [lmap held [dict get $run held] {dict get $held out_of_range}] [events $run] [dict get $run result code]
} -result {0 {{0 at reset} {1 at done 1} {0 at reset} {1 at done 2}} 0}

report "a start edge near the release of the reset"

# Time done from the first reference edge that samples start after the release
#
# The reset is released at 2 reference cycles, and both synchronisers
# take 2 cycles, so a start that is already high when the reset is
# released starts the search on the third edge after the release.
set release [expr {2.0 * $period(bench)}]
set search [hopcoil::cosim::cycles $settings]

test band-select-start-done-time "done rises the search's cycles after the edge that samples start" -body {
    list [dict get $clean starts] [dict get $clean result done_at] \
        [format %.3f [expr {[sampled [lindex [dict get $clean starts] 0]] + $search * $period(bench)}]]
} -result {8.000 217.000 217.000}

foreach {name start_at due} [list \
        one-cycle-after-release [expr {$release + $period(bench)}] 215.000 \
        one-cycle-before-release [expr {$release - $period(bench)}] 213.000] {
    test band-select-start-$name "a start edge at $start_at ns runs the whole search and is done at $due ns" -body {
        set run [run bench $fives 242 +phase_ns=0.1 +start_ns=$start_at]
        list [expr {[rows $run] eq [rows $clean] ? "same" : "clean [rows $clean], this [rows $run]"}] \
            [dict get $run result done_at] \
            [format %.3f [expr {[sampled [expr {max($start_at, $release)}]] + $search * $period(bench)}]]
    } -result [list same $due $due]
}

report "the silicon setting against the bench setting"

test band-select-silicon-defaults "the RTL's defaults are the silicon setting" -body {
    set run [parse [lindex [simulate [compile defaults {}] [list +bands=[table $steps] +ref_ns=$period(silicon) +target=257]] 1]]
    set settings [dict get $run settings]
    expr {[lmap key {ratio both_edges window short short_steps settle close width} {dict get $settings $key}] eq \
        [lmap key {RATIO BOTH_EDGES WINDOW SHORT SHORT_STEPS SETTLE CLOSE WIDTH} {dict get $silicon $key}]}
} -result 1

set fast_runs [list $lower_first $higher_first $wrong $clean $again]
set slow_runs {}
foreach {name counts target} [list steps $steps 257 fives $fives 242] {
    set fast [run bench $counts $target +phase_ns=0.1]
    set slow [run silicon $counts $target +phase_ns=0.1]
    lappend fast_runs $fast
    lappend slow_runs $slow

    test band-select-silicon-$name-code "table $name, target $target ends on the same code in both settings" -body {
        list [dict get $fast result code] [dict get $slow result code] [dict get $slow settings ratio] \
            [dict get $slow settings both_edges]
    } -result [list [nearest $counts $target] [nearest $counts $target] 16 0]

    test band-select-silicon-$name-windows "table $name, target $target: each window within one count of the bench's" -body {
        set fast_rows [rows $fast]
        set slow_rows [rows $slow]
        set problems {}
        if {[llength $fast_rows] != [llength $slow_rows]} {
            lappend problems "[llength $slow_rows] windows against [llength $fast_rows]"
        }
        foreach one $fast_rows other $slow_rows {
            lassign $one step band cycles count
            lassign $other step_silicon band_silicon cycles_silicon count_silicon
            if {$step != $step_silicon || $band != $band_silicon || 16 * $cycles != $cycles_silicon
                    || abs($count - $count_silicon) > 1} {
                lappend problems "bench {$one} against silicon {$other}"
            }
        }
        set problems
    } -result {}
}

test band-select-silicon-tie-code "the tie target 242 ends on the lower code 7 in the silicon setting too" -body {
    dict get [run silicon $steps 242 +phase_ns=0.1] result code
} -result 7

test band-select-counts-bench "every bench window counts within one of 2·f·W·T_ref" -body {
    concat {*}[lmap run $fast_runs {stray $run}]
} -result {}

test band-select-counts-silicon "every silicon window counts within one of f·W·T_ref/16" -body {
    concat {*}[lmap run $slow_runs {stray $run}]
} -result {}

report "garbled targets and inputs"

test band-select-target-zero "target 0 lies below every count, so every bit stays and the search ends on 15 with done" -body {
    set run [run bench $steps 0]
    list [dict get $run result code] [lmap row [rows $run] {lindex $row 4}]
} -result {15 {keep keep keep keep down found}}

test band-select-target-all-ones "target 4095 lies above every count, so every bit drops and the search ends on 0 with done" -body {
    set run [run bench $steps 4095]
    list [dict get $run result code] [lmap row [rows $run] {lindex $row 4}]
} -result {0 {drop drop drop drop up found}}

test band-select-target-x-bit "an X bit in the target reaches band at the first decision, and the testbench stops" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target_bits=000011x10010]
} -match glob -result {1 {error: band has an unknown bit (x100) at * ns} 0}

test band-select-target-too-wide "target 4096 does not fit 12 bits and is refused" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=4096]
} -result {1 {error: target is not a whole number of at most 12 bits} 0}

test band-select-target-garbled "target 24a is refused" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=24a]
} -result {1 {error: target is not a whole number of at most 12 bits} 0}

test band-select-reset-alone "a reset time without a restart time is refused" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=242 +reset_ns=70]
} -result {1 {error: +reset_ns and +restart_ns go together} 0}

test band-select-next-alone "a next start without a next target is refused" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=242 +next_ns=243]
} -result {1 {error: +next_ns and +next_target go together} 0}

test band-select-next-garbled "a garbled next target is refused" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=242 +next_ns=243 \
        +next_target=2x0]
} -result {1 {error: the next target is not a whole number of at most 12 bits} 0}

test band-select-next-too-early "a next start before the first done is refused" -body {
    refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=242 +next_ns=100 \
        +next_target=300]
} -result {1 {error: the next start at 100.000 ns comes before the first done} 1}

foreach {name value} {negative -1 garbled soon} {
    test band-select-dead-$name "a $name time for the oscillator to stop is refused" -body {
        refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=242 +dead_ns=$value]
    } -result {1 {error: the oscillator must stop after time 0} 0}
}

foreach {name value} {zero 0 garbled soon} {
    test band-select-start-$name "a $name time for the first start is refused" -body {
        refused [compile bench $bench] [list +bands=[table $steps] +ref_ns=$period(bench) +target=242 +start_ns=$value]
    } -result {1 {error: the first start must come after time 0} 0}
}

test band-select-band-file-missing "a missing band file stops the testbench" -body {
    set path [file join $folder absent.bands]
    lrange [refused [compile bench $bench] [list +bands=$path +ref_ns=$period(bench) +target=242]] 0 1
} -result [list 1 "error: cannot open band file [file join $folder absent.bands]"]

foreach {name lines message} {
    short {2.58 2.55 2.53} {holds 3 bands, not 16}
    long {2.70 2.69 2.68 2.67 2.66 2.65 2.64 2.63 2.62 2.61 2.60 2.59 2.58 2.57 2.56 2.55 2.54} {holds more than 16 bands}
    rising {2.58 2.59} {band 1 does not fall below band 0}
    word {2.58 fast} {line of band 1 is not one number}
    trailing {2.58 {2.55 GHz}} {line of band 1 is not one number}
    zero {0 -1} {band 0 is not above 0 GHz}
} {
    test band-select-band-file-$name "a band file that $message stops the testbench" -body {
        set path [file join $folder $name.bands]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        lrange [refused [compile bench $bench] [list +bands=$path +ref_ns=$period(bench) +target=242]] 0 1
    } -result [list 1 "error: band file [file join $folder $name.bands]: $message"]
}

test band-select-edge-on-window "an oscillator edge on a gate edge stops the testbench" -body {
    # Run band 8 at exactly 2.5 GHz from phase 0, so its edges fall on every odd nanosecond
    set lattice [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {290 - 5 * $code}}]
    refused [compile bench $bench] [list +bands=[table $lattice] +ref_ns=$period(bench) +target=242 +phase_ns=0]
} -result {1 {error: an edge of the divided clock meets a gate edge at 15.000000 ns; move +phase_ns} 0}

report "parameters the FSM refuses, and a search that never ends"

test band-select-ratio-3 "a RATIO of 3 stops at the start of simulation" -body {
    lassign [simulate [compile ratio_3 [dict replace $bench RATIO 3]] \
        [list +bands=[table $steps] +ref_ns=$period(bench) +target=242]] status output
    list $status [regexp {band_select: RATIO must be 1 or even, not 3} $output] [regexp {Time: 0\s} $output] \
        [regexp -line {^(settings|window|result) } $output]
} -result {1 1 1 0}

test band-select-timeout "a search past 4000 reference cycles stops with an error" -body {
    refused [compile long_window [dict replace $bench WINDOW 4000]] \
        [list +bands=[table $steps] +ref_ns=$period(bench) +target=242]
} -result {1 {error: no done within 4000 reference cycles of the start at 8.000 ns} 1}

test band-select-window-past-timer "a WINDOW past the FSM's 16-bit timer stops at the start of simulation" -body {
    lassign [simulate [compile wide_window [dict replace $bench WINDOW 65536]] \
        [list +bands=[table $steps] +ref_ns=$period(bench) +target=242]] status output
    list $status [regexp {band_select: } $output] [regexp {Time: 0\s} $output]
} -result {1 1 1}

cleanupTests
