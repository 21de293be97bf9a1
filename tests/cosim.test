# Band-select FSM settings tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch cosim]
set settings [hopcoil::cosim::settings [file join $root rtl band_select.tcl]]

# Write a settings file with one key changed or dropped
proc variant {name key value} {
    set lines {}
    foreach {k v} $::settings {
        if {$k eq $key} {
            if {$value eq ""} {
                continue
            }
            set v $value
        }
        lappend lines "set cosim($k) $v"
    }
    if {$key ni [dict keys $::settings] && $value ne ""} {
        lappend lines "set cosim($key) $value"
    }
    set path [file join $::folder $name.tcl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read the Verilog's parameter defaults strictly
proc defaults {path} {
    set found {}
    foreach line [split [hopcoil::slurp $path RTL test] \n] {
        if {[regexp {^\s*parameter\s+([A-Z_]+)\s*=\s*(\d+),?\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

puts "cosim: reading the settings of the cal bench"

test cosim-read "the bench's settings are read whole" -body {
    lsort [dict keys $settings]
} -result [lsort {RATIO BOTH_EDGES WINDOW SHORT SHORT_STEPS SETTLE CLOSE WIDTH ref_period_ns}]

test cosim-garbled "a garbled line stops the reader" -body {
    hopcoil::cosim::settings [file join $root tests cases cosim_garbled.tcl]
} -returnCodes error -match glob -result "*WINDOW*not a number*"

test cosim-missing-file "a missing settings file stops the reader" -body {
    hopcoil::cosim::settings [file join $folder none.tcl]
} -returnCodes error -match glob -result "*cannot read*"

test cosim-missing-key "a missing key stops the reader" -body {
    hopcoil::cosim::settings [variant missing CLOSE ""]
} -returnCodes error -match glob -result "*has no cosim(CLOSE)*"

test cosim-unknown-key "an unknown key stops the reader" -body {
    hopcoil::cosim::settings [variant unknown PRESCALE 4]
} -returnCodes error -match glob -result "*cosim(PRESCALE)*does not have*"

test cosim-odd-ratio "an odd ratio above 1 stops the reader" -body {
    hopcoil::cosim::settings [variant odd RATIO 3]
} -returnCodes error -match glob -result "*RATIO*1 or even*"

test cosim-fraction "a fractional window stops the reader" -body {
    hopcoil::cosim::settings [variant fraction SHORT 2.5]
} -returnCodes error -match glob -result "*SHORT*not a whole number*"

test cosim-zero-settle "a settle of no cycle stops the reader" -body {
    hopcoil::cosim::settings [variant zero SETTLE 0]
} -returnCodes error -match glob -result "*SETTLE*1 to 65535*"

test cosim-short-steps "five short steps stop the reader" -body {
    hopcoil::cosim::settings [variant steps SHORT_STEPS 5]
} -returnCodes error -match glob -result "*SHORT_STEPS*0 to 4*"

test cosim-flags "Verilator gets every parameter in name order" -body {
    hopcoil::cosim::flags $settings
} -result [join [lmap key [lsort {RATIO BOTH_EDGES WINDOW SHORT SHORT_STEPS SETTLE CLOSE WIDTH}] {
    format -G%s=%s $key [dict get $settings $key]}]]

# Count 2.4 GHz by hand: both edges over 25 cycles of 2 ns
test cosim-target-hand "2.4 GHz counts 240 edges in the bench" -body {
    set count [hopcoil::cosim::target $settings 2.4e9]
    puts "cosim: 2.4 GHz over [dict get $settings WINDOW] cycles of [dict get $settings ref_period_ns] ns counts $count"
    expr {$count == round(2 * 2.4e9 * [dict get $settings WINDOW] * [dict get $settings ref_period_ns] * 1e-9)}
} -result 1

test cosim-target-garbled "a garbled target stops the count" -body {
    hopcoil::cosim::target $settings 2.4GHz
} -returnCodes error -match glob -result "*not a positive number*"

test cosim-target-negative "a negative target stops the count" -body {
    hopcoil::cosim::target $settings -2.4e9
} -returnCodes error -match glob -result "*not a positive number*"

# Place targets just inside and just past the counter's width
set most [expr {(1 << [dict get $settings WIDTH]) - 1}]
set per_hz [hopcoil::cosim::edges $settings 1.0]
test cosim-target-widest "the widest count fits" -body {
    hopcoil::cosim::target $settings [expr {($most - 0.2) / $per_hz}]
} -result $most

test cosim-target-too-wide "one count past the width stops the count" -body {
    hopcoil::cosim::target $settings [expr {($most + 0.8) / $per_hz}]
} -returnCodes error -match glob -result "*outside 1 to $most*"

test cosim-target-too-low "a target that counts no edge stops the count" -body {
    hopcoil::cosim::target $settings [expr {0.4 / $per_hz}]
} -returnCodes error -match glob -result "*counts 0 edges*"

test cosim-latency "start and the reset's release each pass two flops" -body {
    hopcoil::cosim::latency
} -result 2

test cosim-cycles "two synchroniser cycles, then six steps of settle, window and close" -body {
    hopcoil::cosim::cycles $settings
} -result [expr {2 + 4 * ([dict get $settings SETTLE] + [dict get $settings SHORT] + [dict get $settings CLOSE])
    + 2 * ([dict get $settings SETTLE] + [dict get $settings WINDOW] + [dict get $settings CLOSE])}]

test cosim-cycles-short-steps "two short steps leave four full windows" -body {
    hopcoil::cosim::cycles [dict replace $settings SHORT_STEPS 2 SETTLE 1 CLOSE 1 SHORT 3 WINDOW 7]
} -result [expr {2 + 2 * 5 + 4 * 9}]

test cosim-silicon-counts "silicon counts as many edges as the bench" -body {
    set silicon [hopcoil::cosim::silicon $settings]
    near [hopcoil::cosim::edges $silicon 2.4e9] [hopcoil::cosim::edges $settings 2.4e9] 1e-9
} -result ok

test cosim-silicon-defaults "the Verilog's defaults are the silicon setting" -body {
    set silicon [hopcoil::cosim::silicon $settings]
    set found [defaults [file join $root rtl band_select.v]]
    puts "cosim: Verilog defaults $found"
    lmap key {RATIO BOTH_EDGES WINDOW SHORT SHORT_STEPS SETTLE CLOSE WIDTH} {
        expr {[dict get $found $key] == [dict get $silicon $key] ? "" : "$key [dict get $found $key] against [dict get $silicon $key]"}
    }
} -result {{} {} {} {} {} {} {} {}}

# Build a bench whose counts come out whole: 10 cycles of 1 ns count 20 edges a GHz
set small [dict replace $settings WINDOW 10 SHORT 10 ref_period_ns 1.0]
set whole {}
for {set k 0} {$k < 16} {incr k} {
    lappend whole [expr {(2.6 - 0.1 * $k) * 1e9}]
}
set offset [lmap f $whole {expr {$f + 0.01e9}}]

test cosim-outcome-exact "a target on band 3 settles on band 3 alone" -body {
    hopcoil::cosim::outcomes $small $whole 2.3e9
} -result 3

test cosim-outcome-tie "a tie of counts settles on the lower code" -body {
    puts "cosim: 2.45 GHz counts 49, between 50 of band 1 and 48 of band 2"
    hopcoil::cosim::outcomes $small $whole 2.45e9
} -result 1

test cosim-outcome-split "counts that read either way give both codes" -body {
    hopcoil::cosim::outcomes $small $offset 2.45e9
} -result {1 2}

test cosim-outcome-edge-high "a target above band 0 settles on band 0" -body {
    hopcoil::cosim::outcomes $small $whole 2.9e9
} -result 0

test cosim-outcome-edge-low "a target below band 15 settles on band 15" -body {
    hopcoil::cosim::outcomes $small $whole 0.9e9
} -result 15

test cosim-outcome-short-table "a band table of 15 frequencies stops the search" -body {
    hopcoil::cosim::outcomes $small [lrange $whole 0 14] 2.45e9
} -returnCodes error -match glob -result "*15 frequencies, not 16*"

test cosim-outcome-garbled-table "a garbled frequency stops the search" -body {
    hopcoil::cosim::outcomes $small [lreplace $whole 4 4 fast] 2.45e9
} -returnCodes error -match glob -result "*'fast'*"

# Judge two targets in both orders
test cosim-worst-first "the worst target counts when it comes first" -body {
    lmap value [hopcoil::cosim::worst $small $offset {2.45e9 2.3e9}] {format %.4g $value}
} -result {2.449 2.45e+09 1}

test cosim-worst-second "the worst target counts when it comes second" -body {
    lmap value [hopcoil::cosim::worst $small $offset {2.3e9 2.45e9}] {format %.4g $value}
} -result {2.449 2.45e+09 1}

test cosim-worst-none "no target stops the judgement" -body {
    hopcoil::cosim::worst $small $whole {}
} -returnCodes error -match glob -result "*no target*"

# Run the window study on two band tables of 1% steps
proc states {name freqs} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel "state  band  vtune_v  f_ghz      swing_vpk  idd_ma"
    set code 0
    foreach f $freqs {
        puts $channel [format "%-6d %-5d 1.12     %-10.6g 1.2        2.8" $code $code [expr {$f / 1e9}]]
        incr code
    }
    close $channel
    return $path
}
set steady [lmap f $whole {expr {$f + 0.5e9}}]
set study [file join $root doc window_study.tcl]

test cosim-study-runs "the window study judges seven pairs of windows" -body {
    set output [exec tclsh $study [states a.txt $steady] [states b.txt [lmap f $steady {expr {$f * 1.01}}]]]
    puts $output
    llength [regexp -all -inline -line {^WINDOW .* over any target$} $output]
} -result 7

test cosim-study-garbled "a garbled band table stops the study" -body {
    set path [states c.txt $steady]
    set text [string map {"1.12     2.7 " "1.12     fast"} [hopcoil::slurp $path STATES test]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    list [catch {exec tclsh $study $path 2>@1} output] [string match "*garbled line*" $output]
} -result {1 1}

test cosim-study-none "the study without a table stops" -body {
    catch {exec tclsh $study 2>@1}
} -result 1

cleanupTests
