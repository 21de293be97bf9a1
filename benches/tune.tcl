# VCO tune bench

source [file join [file dirname [file normalize [info script]]] vco.tcl]

# Pick the states
#
# By default state s is band code s/2 with vtune at its low end for even
# s and its high end for odd s. With the argument cal, state s is band
# code s with vtune at the calibration voltage.
set mode [lindex $argv 0]
if {$mode ni {"" cal}} {
    puts stderr "tune bench: the argument is '$mode', not cal or none"
    exit 1
}
set states [expr {$mode eq "cal" ? 16 : 32}]

# Time the states
#
# The start takes 5 ns and each state 5 ns more. Each state is read over
# its last 2 ns.
set start 5e-9
set hold 5e-9
set read 2e-9
set edge 50e-12
set stop [expr {$start + $states * $hold}]

# Step at most 4 ps
#
# The trapezoid rule's phase error grows as (w h)^2/12. On the stand-in
# at tt, 4 ps read every state 0.03% to 0.04% below a run at 1 ps up to
# 2.9 GHz, and 0.12% below it at 5.1 GHz.
set step 4e-12

# Write a stepped source
#
# A behavioural source sets no breakpoints. PWL voltage sources did, and
# ngspice 45 stopped with "Timestep too small" one float step short of
# one of them at 4 ps steps on the stand-in. Its pwl() goes on along the
# last slope, so the last value is held to past the stop.
proc staircase {name node levels} {
    global start hold edge stop
    set points [list 0 [lindex $levels 0]]
    for {set s 1} {$s < [llength $levels]} {incr s} {
        if {[lindex $levels $s] == [lindex $levels $s-1]} {
            continue
        }
        set t [expr {$start + $s * $hold}]
        lappend points [format %.6g $t] [lindex $levels $s-1] [format %.6g [expr {$t + $edge}]] [lindex $levels $s]
    }
    lappend points [format %.6g [expr {2 * $stop}]] [lindex $levels end]
    return "$name $node 0 V = pwl(time, [join $points {, }])"
}

if {[catch {
    set prepared [vcobench::prepare tune]
    dict with prepared {}
    vcobench::say "checking [llength $devices] MOS devices for stress: [join [lmap device $devices {dict get $device name}] {, }]"
    set folder [dict get $settings folder]
    set vdd [dict get $settings vdd]
    set low [dict get $sizes vco vtune_low]
    set high [dict get $sizes vco vtune_high]

    # Step the band code and vtune
    set tunes {}
    set codes {}
    for {set s 0} {$s < $states} {incr s} {
        if {$mode eq "cal"} {
            lappend tunes [dict get $sizes vco vtune_cal]
            lappend codes $s
        } else {
            lappend tunes [expr {$s % 2 ? $high : $low}]
            lappend codes [expr {$s / 2}]
        }
    }
    set sources [list [staircase Bvtune vtune $tunes]]
    for {set k 0} {$k < 4} {incr k} {
        set levels [lmap code $codes {expr {($code >> $k) & 1 ? $vdd : 0}}]
        lappend sources [staircase Bband$k band$k $levels]
    }

    # Kick the tank with a differential current pulse of 1 ns
    lappend sources "Bkick outn outp I = pwl(time, 0, 0, 1e-10, 0, 1.5e-10, 5e-4, 1.15e-09, 5e-4, 1.2e-09, 0, [format %.6g [expr {2 * $stop}]], 0)"

    # Save only what is measured
    set table [file join $folder tune.wave.txt]
    set nodes [lsort -unique [concat outp outn {*}[lmap device $devices {dict get $device nodes}]]]
    set control [lmap node $nodes {if {$node eq "0"} continue; set node "save \"$node\""}]
    lappend control "save vvdd#branch" "tran $step $stop 0 $step" \
        "let vd = v(outp) - v(outn)" "let idd = -i(vvdd)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $table vd idd"
    lappend control {*}[vcobench::stress_control $devices $start]
    set deck [file join $folder tune.spice]
    vcobench::deck $deck "VCO tune bench" $settings [dict get $swap path] $sources $control
    vcobench::say [format "running %.4g ns with steps of at most %.4g ps" [expr {$stop * 1e9}] [expr {$step * 1e12}]]
    set begun [clock milliseconds]
    set output [vcobench::ngspice $deck [file join $folder tune.log]]
    vcobench::say [format "ngspice took %.1f s" [expr {([clock milliseconds] - $begun) / 1000.0}]]

    # Measure each state over its last 2 ns
    lassign [vcobench::table $table {vd idd}] times vd idd
    set rows {}
    for {set s 0} {$s < $states} {incr s} {
        set t1 [expr {$start + ($s + 1) * $hold}]
        set t0 [expr {$t1 - $read}]
        set code [lindex $codes $s]
        if {[catch {vcobench::frequency $times $vd $t0 $t1} f]} {
            vcobench::fail "band $code at vtune [lindex $tunes $s] V: $f"
        }
        lappend rows [list $s $code [lindex $tunes $s] $f [vcobench::peak $times $vd $t0 $t1] \
            [vcobench::mean $times $idd $t0 $t1]]
    }

    # Write the per-state table
    set channel [open [file join $folder tune_states.txt] w]
    puts $channel [format "%-6s %-5s %-8s %-10s %-10s %-8s" state band vtune_v f_ghz swing_vpk idd_ma]
    foreach row $rows {
        lassign $row s code tune f swing current
        puts $channel [format "%-6d %-5d %-8.4g %-10.6g %-10.6g %-8.5g" $s $code $tune [expr {$f / 1e9}] $swing [expr {$current * 1e3}]]
    }
    close $channel

    # Pick the worst states of the default run
    if {$mode ne "cal"} {
        set freqs [lmap row $rows {lindex $row 3}]
        lassign [vcobench::extreme $freqs least] f_low at_low
        lassign [vcobench::extreme $freqs greatest] f_high at_high
        lassign [vcobench::extreme [lmap row $rows {lindex $row 4}] least] swing_min at_swing
        lassign [vcobench::extreme [lmap row $rows {lindex $row 5}] greatest] idd_max at_idd
        set ranges {}
        for {set code 0} {$code < $states / 2} {incr code} {
            lappend ranges [list [lindex $freqs [expr {2 * $code}]] [lindex $freqs [expr {2 * $code + 1}]]]
        }
        lassign [vcobench::overlap $ranges] overlap at_overlap
        set picked [vcobench::stress_pick $devices [vcobench::figures $output [vcobench::stress_names $devices]]]
    }
} message]} {
    vcobench::stop tune $message
}

# Print each state, then the figures
foreach row $rows {
    lassign $row s code tune f swing current
    set label [format "band%02d_%s" $code [expr {$mode eq "cal" ? "cal" : $s % 2 ? "high" : "low"}]]
    puts [format "f_ghz_%s = %.6g" $label [expr {$f / 1e9}]]
    puts [format "swing_vpk_%s = %.6g" $label $swing]
    puts [format "idd_ma_%s = %.6g" $label [expr {$current * 1e3}]]
}
if {$mode eq "cal"} {
    exit 0
}
foreach {name at} [list f_low_ghz $at_low f_high_ghz $at_high swing_min_vpk $at_swing idd_ma $at_idd] {
    puts [format "%s is set by band %d with vtune at %.4g V" $name [lindex $rows $at 1] [lindex $rows $at 2]]
}
puts "overlap_min_pct is set by bands $at_overlap and [expr {$at_overlap + 1}]"
lassign [dict get $picked stress] stress_max device pair
puts "stress_max_v is set by $pair of $device"
lassign [dict get $picked forward] forward_max device pair
puts "forward_max_v is set by the $pair of $device"
puts [format "f_low_ghz = %.6g" [expr {$f_low / 1e9}]]
puts [format "f_high_ghz = %.6g" [expr {$f_high / 1e9}]]
puts [format "overlap_min_pct = %.6g" $overlap]
puts [format "swing_min_vpk = %.6g" $swing_min]
puts [format "idd_ma = %.6g" [expr {$idd_max * 1e3}]]
puts [format "stress_max_v = %.6g" $stress_max]
puts [format "forward_max_v = %.6g" $forward_max]
