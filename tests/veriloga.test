# Verilog-A model tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vco.tcl]

set folder [scratch veriloga]
set views [file join $root views]
set osdi [file join $root build veriloga hopcoil_vco.osdi]
set generator [file join $views va_tables.tcl]
set names [lmap corner [hopcoil::corners::read [file join $root signoff hopcoil.limits.toml]] {dict get $corner name}]

# Take the transistor VCO's settled codes at tt from the sign-off run of the CI run on commit a79b3e0
set transistor {2.30 9 2.40 5 2.50 1}

# Print one progress line
proc say {line} {
    puts "veriloga: $line"
    flush stdout
}

# Read the tables of an include
#
# Returns a dict with the corners, the three points of vtune and each
# function's figures by corner and band.
proc include_tables {path} {
    set result [dict create]
    set function ""
    set corner ""
    set number 0
    foreach line [split [hopcoil::slurp $path TEST test] \n] {
        incr number
        if {[regexp {^`define HOPCOIL_VTUNE_(LOW|CAL|HIGH) (\S+)$} $line -> point value]} {
            dict set result [string tolower $point] $value
        } elseif {[regexp {^analog function real (\w+);$} $line -> function]} {
            set corner ""
        } elseif {[regexp {^\s*// (\w+)$} $line -> corner]} {
            if {$function eq "hopcoil_f_ghz"} {
                dict lappend result corners $corner
            }
        } elseif {[regexp {^\s*(\d+): (\w+) = point == 0 \? (\S+) : point == 1 \? (\S+) : (\S+);$} $line -> band name low middle high]} {
            if {$name ne $function || $corner eq ""} {
                error "line $number of $path sets $name outside its function or corner"
            }
            dict set result $function $corner $band [list $low $middle $high]
        }
    }
    foreach key {corners low cal high hopcoil_f_ghz hopcoil_swing_vpk hopcoil_idd_ma} {
        if {![dict exists $result $key]} {
            error "$path has no $key"
        }
    }
    return $result
}

# Write a run folder of hand tables at every corner
#
# At corner i and band b the frequency is 2.5 - 0.1 b + 0.01 i GHz at
# vtune 0.9 V, 0.1 GHz more at 1.12 V and 0.3 GHz more at 1.8 V. The
# swing is 1.0, 1.1 and 1.2 V and the current 2.0, 2.5 and 3.0 mA.
proc hand_run {dir} {
    global names
    file delete -force $dir
    set index 0
    foreach corner $names {
        foreach {mode tunes} {ends {0.9 1.8} cal {1.12}} {
            set path [file join $dir $mode $corner]
            file mkdir $path
            set channel [open [file join $path command.log] w]
            puts $channel "tune bench at corner $corner (27 C, vdd 1.8 V) on hand tables"
            puts $channel "netlist: an extraction, since it defines no hopcoil_spiral subcircuit"
            close $channel
            set lines [list [format "%-6s %-5s %-8s %-10s %-10s %-8s" state band vtune_v f_ghz swing_vpk idd_ma]]
            set state 0
            for {set band 0} {$band < 16} {incr band} {
                foreach tune $tunes {
                    set step [dict get {0.9 0 1.12 1 1.8 2} $tune]
                    set f [expr {2.5 - 0.1 * $band + 0.01 * $index + [lindex {0 0.1 0.3} $step]}]
                    lappend lines [format "%-6d %-5d %-8.4g %-10.6g %-10.6g %-8.5g" $state $band $tune $f \
                        [expr {1.0 + 0.1 * $step}] [expr {2.0 + 0.5 * $step}]]
                    incr state
                }
            }
            set channel [open [file join $path tune_states.txt] w]
            puts $channel [join $lines \n]
            close $channel
        }
        incr index
    }
    return $dir
}

# Run the generator on a run folder
proc generate {dir out args} {
    set status [catch {exec tclsh $::generator -ends [file join $dir ends] -cal [file join $dir cal] \
        -runs "hand tables" -out $out {*}$args 2>@1} output]
    return [list $status $output]
}

# Change one line of a hand table
proc edit_line {path number text} {
    set lines [split [string trimright [hopcoil::slurp $path TEST test] \n] \n]
    lset lines [expr {$number - 1}] $text
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write a deck that holds the model in a list of states
#
# Each state is a band code and a vtune held for 10 ns after an edge of
# 50 ps, read over its last 8 ns. Returns the deck's path.
proc model_deck {dir library corner states} {
    file mkdir $dir
    set hold 10e-9
    set stop [expr {[llength $states] * $hold}]
    set tune {}
    set bits {{} {} {} {}}
    set index 0
    foreach {code level} [concat {*}$states] {
        set t0 [expr {$index ? $index * $hold + 50e-12 : 0}]
        set t1 [expr {($index + 1) * $hold}]
        lappend tune [format %.6g $t0] $level [format %.6g $t1] $level
        for {set k 0} {$k < 4} {incr k} {
            set bit [expr {($code >> $k) & 1 ? 1.8 : 0}]
            lset bits $k [concat [lindex $bits $k] [list [format %.6g $t0] $bit [format %.6g $t1] $bit]]
        }
        incr index
    }
    set lines [list "* hopcoil_vco model check" \
        "Vvdd vdd 0 dc 1.8" \
        "Vvdd_buf vdd_buf 0 dc 1.8" \
        "Bvtune vtune 0 V = pwl(time, [join $tune {, }])"]
    for {set k 0} {$k < 4} {incr k} {
        lappend lines "Bband$k band$k 0 V = pwl(time, [join [lindex $bits $k] {, }])"
    }
    lappend lines "Nvco vdd vdd_buf 0 vtune band3 band2 band1 band0 outp outn clk hopcoil_vco_va" \
        ".model hopcoil_vco_va hopcoil_vco corner=\"$corner\"" \
        "Cload_outp outp 0 50e-15" "Cload_outn outn 0 50e-15" "Cload_clk clk 0 20e-15" \
        ".control" "pre_osdi $library" "set num_threads=1" "tran 4e-12 $stop 0 4e-12" \
        "let vd = v(outp) - v(outn)" "let idd = -i(vvdd)" "let vclk = v(clk) - 0.9" \
        "set wr_singlescale" "set wr_vecnames" "wrdata [file join $dir model.wave.txt] vd idd vclk" \
        ".endc" ".end"
    set deck [file join $dir model.spice]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return $deck
}

# Run the model through its states and measure each
#
# Returns one dict a state with f, swing, idd, clock frequency and the
# lowest and highest clk level.
proc model_run {dir library corner states} {
    set deck [model_deck $dir $library $corner $states]
    vcobench::ngspice $deck [file join $dir model.log]
    lassign [vcobench::table [file join $dir model.wave.txt] {vd idd vclk}] times vd idd vclk
    set results {}
    set index 0
    foreach state $states {
        set t1 [expr {($index + 1) * 10e-9}]
        set t0 [expr {$t1 - 8e-9}]
        lassign [vcobench::window $times $t0 $t1] first last
        set levels [lrange $vclk $first $last]
        lappend results [dict create f [vcobench::frequency $times $vd $t0 $t1] swing [vcobench::peak $times $vd $t0 $t1] \
            idd [vcobench::mean $times $idd $t0 $t1] clock [vcobench::frequency $times $vclk $t0 $t1] \
            clk_low [expr {[tcl::mathfunc::min {*}$levels] + 0.9}] clk_high [expr {[tcl::mathfunc::max {*}$levels] + 0.9}]]
        incr index
    }
    return $results
}

# Interpolate a table's figure at one vtune as the model must
proc interpolate {tables figures tune} {
    lassign $figures low middle high
    set v0 [dict get $tables low]
    set v1 [dict get $tables cal]
    set v2 [dict get $tables high]
    if {$tune <= $v0} {
        return $low
    } elseif {$tune < $v1} {
        return [expr {$low + ($middle - $low) * ($tune - $v0) / ($v1 - $v0)}]
    } elseif {$tune < $v2} {
        return [expr {$middle + ($high - $middle) * ($tune - $v1) / ($v2 - $v1)}]
    }
    return $high
}

# Read the committed tables and run the model at tt
set tables [include_tables [file join $views hopcoil_vco_tables.vams]]
set low [dict get $tables low]
set high [dict get $tables high]
set states [list 0 $low 0 $high 7 $low 7 $high 15 $low 15 $high 7 1.0 7 1.5]
say "running the model at tt through bands 0, 7 and 15 at $low and $high V and band 7 at 1.0 and 1.5 V"
set begun [clock milliseconds]
if {[catch {model_run [file join $folder tt] $osdi tt [lmap {code tune} $states {list $code $tune}]} tt_results]} {
    say "the model run at tt failed: $tt_results"
    set tt_results {}
}
say [format "the model run took %.1f s" [expr {([clock milliseconds] - $begun) / 1000.0}]]

# Hold the model to the tune bench's figures at tt
test veriloga-tune-tt "the model's frequency at tt lies within 0.5% of the tune bench's at bands 0, 7 and 15 and both ends" -body {
    set checks {}
    foreach {code tune} [lrange $states 0 11] result [lrange $tt_results 0 5] point {0 2 0 2 0 2} {
        set want [expr {1e9 * [lindex [dict get $tables hopcoil_f_ghz tt $code] $point]}]
        say [format "band %d at %s V: %.6g GHz against %.6g GHz from the tune bench" $code $tune \
            [expr {[dict get $result f] / 1e9}] [expr {$want / 1e9}]]
        lappend checks [near [dict get $result f] $want 0.005]
    }
    set checks
} -result {ok ok ok ok ok ok}

test veriloga-swing-current-tt "the model's swing and core current at tt lie within 1% of the tune bench's" -body {
    set checks {}
    foreach {code tune} [lrange $states 0 11] result [lrange $tt_results 0 5] point {0 2 0 2 0 2} {
        set swing [lindex [dict get $tables hopcoil_swing_vpk tt $code] $point]
        set current [expr {1e-3 * [lindex [dict get $tables hopcoil_idd_ma tt $code] $point]}]
        say [format "band %d at %s V: swing %.4g V against %.4g V, current %.4g mA against %.4g mA" $code $tune \
            [dict get $result swing] $swing [expr {[dict get $result idd] * 1e3}] [expr {$current * 1e3}]]
        lappend checks [near [dict get $result swing] $swing 0.01] [near [dict get $result idd] $current 0.01]
    }
    lsort -unique $checks
} -result ok

test veriloga-clk "clk runs at the output's frequency and swings from vss to vdd_buf" -body {
    set checks {}
    foreach result [lrange $tt_results 0 5] {
        lappend checks [near [dict get $result clock] [dict get $result f] 0.005] \
            [expr {[dict get $result clk_low] < 0.05 * 1.8 && [dict get $result clk_high] > 0.95 * 1.8}]
    }
    lsort -unique $checks
} -result {1 ok}

test veriloga-interpolated-tt "band 7 at 1.0 and 1.5 V lies on the straight lines between the tabulated points" -body {
    set checks {}
    foreach {code tune} [lrange $states 12 15] result [lrange $tt_results 6 7] {
        set want [expr {1e9 * [interpolate $tables [dict get $tables hopcoil_f_ghz tt $code] $tune]}]
        say [format "band %d at %s V: %.6g GHz against %.6g GHz interpolated" $code $tune \
            [expr {[dict get $result f] / 1e9}] [expr {$want / 1e9}]]
        lappend checks [near [dict get $result f] $want 0.0005]
    }
    set checks
} -result {ok ok}

# Hold the committed tables to the specification's corners
test veriloga-tables-committed "the committed include says it is generated and holds every corner of the specification" -body {
    set first [lindex [split [hopcoil::slurp [file join $views hopcoil_vco_tables.vams] TEST test] \n] 0]
    list [string match "// Generated by views/va_tables.tcl from the tune bench tables of *; do not edit" $first] \
        [expr {[dict get $tables corners] eq $names}] [lsort [dict keys [dict get $tables hopcoil_f_ghz]]] \
        [dict size [dict get $tables hopcoil_f_ghz tt]]
} -result [list 1 1 [lsort $names] 16]

# Generate, compile and run a model of hand tables
set hand [hand_run [file join $folder hand]]
set hand_model [file join $folder hand_model]
file mkdir $hand_model
file copy -force [file join $views hopcoil_vco.va] $hand_model
lassign [generate $hand [file join $hand_model hopcoil_vco_tables.vams]] status output
say "the generator on the hand tables ended with status $status"
set hand_osdi [file join $hand_model hopcoil_vco.osdi]
set compile_status [catch {exec openvaf [file join $hand_model hopcoil_vco.va] -o $hand_osdi 2>@1} compile_output]
say "openvaf on the hand model ended with status $compile_status"

test veriloga-tables-hand "the generator writes the hand tables with the runs named in its first line" -body {
    set text [hopcoil::slurp [file join $hand_model hopcoil_vco_tables.vams] TEST test]
    set written [include_tables [file join $hand_model hopcoil_vco_tables.vams]]
    list $status [string match "// Generated by views/va_tables.tcl from the tune bench tables of hand tables; do not edit*" $text] \
        [dict get $written hopcoil_f_ghz ss_hot 3] [dict get $written hopcoil_swing_vpk tt 15] \
        [dict get $written hopcoil_idd_ma ff_hot 0] $compile_status
} -result {0 1 {2.24 2.34 2.54} {1 1.1 1.2} {2 2.5 3} 0}

# Compute the hand states' frequencies by hand
#
# Band 3 at tt is 2.2, 2.3 and 2.5 GHz at 0.9, 1.12 and 1.8 V, so 1.01 V
# halfway up the first segment gives 2.25 GHz, and the ends hold beyond
# the tabulated points. At ss_hot band 3 is 2.34 GHz at 1.12 V and 2.54
# GHz at 1.8 V, so 1.46 V halfway up gives 2.44 GHz.
test veriloga-hand-interpolated "the model of hand tables gives the frequencies worked out by hand" -body {
    set tt [model_run [file join $folder hand_tt] $hand_osdi tt {{3 1.01} {3 0.5} {3 2.0}}]
    set ss [model_run [file join $folder hand_ss_hot] $hand_osdi ss_hot {{3 1.46}}]
    set checks {}
    foreach result [concat $tt $ss] want {2.25e9 2.2e9 2.5e9 2.44e9} {
        say [format "hand model: %.6g GHz against %.6g GHz by hand" [expr {[dict get $result f] / 1e9}] [expr {$want / 1e9}]]
        lappend checks [near [dict get $result f] $want 0.0005]
    }
    lappend checks [near [dict get [lindex $tt 0] swing] 1.05 0.01] [near [dict get [lindex $tt 0] idd] 2.25e-3 0.01]
} -result {ok ok ok ok ok ok}

test veriloga-unknown-corner "a corner that the tables lack stops the simulation" -body {
    set status [catch {model_run [file join $folder unknown] $osdi xx_warm {{0 0.9}}} message]
    list $status [string match "*corner 'xx_warm' is not in the tables*" \
        [hopcoil::slurp [file join $folder unknown model.log] TEST test]]
} -result {1 1}

# Refuse broken run folders, each of which must leave no include
proc refused {name change pattern} {
    set dir [hand_run [file join $::folder refused_$name]]
    uplevel 1 [list set dir $dir]
    uplevel 1 $change
    set out [file join $::folder refused_$name.vams]
    lassign [generate $dir $out] status output
    say "$name: $output"
    list $status [string match $pattern $output] [file exists $out]
}

test veriloga-tables-garbled-word "a word in place of a figure stops the generator, naming the file and line" -body {
    refused garbled_word {edit_line [file join $dir ends tt_hot tune_states.txt] 5 "3      1     1.8      2.7x       1.2        3"} \
        "*line 5 of */ends/tt_hot/tune_states.txt gives f_ghz '2.7x', not a finite number*"
} -result {1 1 0}

test veriloga-tables-garbled-fields "a row with a field missing stops the generator, naming the file and line" -body {
    refused garbled_fields {edit_line [file join $dir cal ss_cold tune_states.txt] 9 "7      7     1.12     1.9"} \
        "*line 9 of */cal/ss_cold/tune_states.txt is garbled: it has 4 fields, not 6*"
} -result {1 1 0}

test veriloga-tables-garbled-header "a table without its header stops the generator" -body {
    refused garbled_header {edit_line [file join $dir ends ff_cold tune_states.txt] 1 "state band vtune_v f_ghz swing_vpk"} \
        "*line 1 of */ends/ff_cold/tune_states.txt is 'state band vtune_v f_ghz swing_vpk', not the header*"
} -result {1 1 0}

test veriloga-tables-missing "a missing table stops the generator" -body {
    refused missing {file delete [file join $dir cal ff_hot tune_states.txt]} \
        "*cannot read the table */cal/ff_hot/tune_states.txt*"
} -result {1 1 0}

test veriloga-tables-empty "an empty table stops the generator" -body {
    refused empty {close [open [file join $dir ends tt tune_states.txt] w]} \
        "*line 1 of */ends/tt/tune_states.txt is '', not the header*"
} -result {1 1 0}

test veriloga-tables-nan "a figure of nan stops the generator" -body {
    refused nan {edit_line [file join $dir ends ss_hot tune_states.txt] 8 "6      3     0.9      2.24       nan        2"} \
        "*line 8 of */ends/ss_hot/tune_states.txt gives swing_vpk 'nan', not a finite number*"
} -result {1 1 0}

test veriloga-tables-inf "a figure of inf stops the generator" -body {
    refused inf {edit_line [file join $dir cal tt tune_states.txt] 2 "0      0     1.12     2.6        1.1        inf"} \
        "*line 2 of */cal/tt/tune_states.txt gives idd_ma 'inf', not a finite number*"
} -result {1 1 0}

test veriloga-tables-missing-corner "a run without one corner stops the generator" -body {
    refused missing_corner {file delete -force [file join $dir ends ss_hot]} \
        "*has no corner ss_hot, since */ends/ss_hot is missing*"
} -result {1 1 0}

test veriloga-tables-missing-band "a table without one band stops the generator" -body {
    refused missing_band {
        set path [file join $dir cal tt_cold tune_states.txt]
        set lines [split [string trimright [hopcoil::slurp $path TEST test] \n] \n]
        set kept [list [lindex $lines 0]]
        set state 0
        foreach line [lrange $lines 1 end] {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 1] == 12} {
                continue
            }
            lappend kept [join [lreplace $words 0 0 $state]]
            incr state
        }
        set channel [open $path w]
        puts $channel [join $kept \n]
        close $channel
    } "*/cal/tt_cold/tune_states.txt has no row of band 12*"
} -result {1 1 0}

test veriloga-tables-other-vtune "a row at another vtune stops the generator, naming the file and line" -body {
    refused other_vtune {edit_line [file join $dir ends ff_cold tune_states.txt] 4 "2      1     0.95     2.45       1          2"} \
        "*line 4 of */ends/ff_cold/tune_states.txt gives band 1 at vtune 0.95 V, not at 0.9 or 1.8 V*"
} -result {1 1 0}

test veriloga-tables-schematic "a run on the schematic stops the generator" -body {
    refused schematic {
        set channel [open [file join $dir cal tt_hot command.log] w]
        puts $channel "tune bench at corner tt_hot (125 C, vdd 1.8 V) on build/spice/hopcoil_vco.spice"
        puts $channel "netlist: a schematic, since it defines hopcoil_spiral"
        close $channel
    } "*/cal/tt_hot/command.log is not a run on the extracted VCO*"
} -result {1 1 0}

test veriloga-tables-other-corner "a run of another corner in a corner's folder stops the generator" -body {
    refused other_corner {
        set channel [open [file join $dir ends tt_cold command.log] w]
        puts $channel "tune bench at corner tt (27 C, vdd 1.8 V) on cells.spice"
        puts $channel "netlist: an extraction, since it defines no hopcoil_spiral subcircuit"
        close $channel
    } "*line 1 of */ends/tt_cold/command.log is 'tune bench at corner tt (27 C*', not the tune bench at corner tt_cold*"
} -result {1 1 0}

test veriloga-tables-zero "a figure of zero stops the generator" -body {
    refused zero {edit_line [file join $dir ends tt tune_states.txt] 3 "1      0     1.8      0          1.2        3"} \
        "*line 3 of */ends/tt/tune_states.txt gives f_ghz 0, not a positive number*"
} -result {1 1 0}

test veriloga-tables-band-past "a band past 15 stops the generator" -body {
    refused band_past {edit_line [file join $dir cal tt_hot tune_states.txt] 17 "15     16    1.12     1.12       1.1        2.5"} \
        "*line 17 of */cal/tt_hot/tune_states.txt gives band 16, past band 15*"
} -result {1 1 0}

test veriloga-tables-state-skipped "a table whose states skip one stops the generator" -body {
    refused state_skipped {edit_line [file join $dir ends ss_cold tune_states.txt] 6 "5      2     0.9      2.33       1          2"} \
        "*line 6 of */ends/ss_cold/tune_states.txt is state 5, not state 4*"
} -result {1 1 0}

# Move every row of a table to another vtune
proc move_cal {path tune} {
    set lines [split [string trimright [hopcoil::slurp $path TEST test] \n] \n]
    set moved [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend moved [join [lreplace [regexp -all -inline {\S+} $line] 2 2 $tune]]
    }
    set channel [open $path w]
    puts $channel [join $moved \n]
    close $channel
}

# Hold the calibration voltage strictly between the ends
test veriloga-tables-cal-at-end "a calibration voltage at the high end stops the generator" -body {
    refused cal_at_end {move_cal [file join $dir cal tt tune_states.txt] 1.8} "*/cal/tt/tune_states.txt holds vtune at 1.8 V, not between the ends at 0.9 and 1.8 V*"
} -result {1 1 0}

test veriloga-tables-cal-just-inside "a calibration voltage just below the high end is taken" -body {
    set dir [hand_run [file join $folder cal_inside]]
    foreach corner $names {
        move_cal [file join $dir cal $corner tune_states.txt] 1.79
    }
    lassign [generate $dir [file join $folder cal_inside.vams]] status output
    list $status [dict get [include_tables [file join $folder cal_inside.vams]] cal]
} -result {0 1.79}

# Take the ends in either order of rows
test veriloga-tables-ends-reversed "ends tables with each band's high end first give the same include" -body {
    set dir [hand_run [file join $folder reversed]]
    foreach corner $names {
        set path [file join $dir ends $corner tune_states.txt]
        set lines [split [string trimright [hopcoil::slurp $path TEST test] \n] \n]
        set swapped [list [lindex $lines 0]]
        foreach {low high} [lrange $lines 1 end] {
            lappend swapped [string replace $high 0 5 [format %-6d [expr {[llength $swapped] - 1}]]] \
                [string replace $low 0 5 [format %-6d [llength $swapped]]]
        }
        set channel [open $path w]
        puts $channel [join $swapped \n]
        close $channel
    }
    lassign [generate $dir [file join $folder reversed.vams]] status output
    set normal [lrange [split [hopcoil::slurp [file join $hand_model hopcoil_vco_tables.vams] TEST test] \n] 2 end]
    set reversed [lrange [split [hopcoil::slurp [file join $folder reversed.vams] TEST test] \n] 2 end]
    list $status [expr {$normal eq $reversed}]
} -result {0 1}

test veriloga-tables-keeps-earlier "a refused run leaves the earlier include as it was" -body {
    set dir [hand_run [file join $folder keeps]]
    set out [file join $folder keeps.vams]
    set channel [open $out w]
    puts $channel "earlier"
    close $channel
    file delete [file join $dir ends tt tune_states.txt]
    lassign [generate $dir $out] status output
    list $status [hopcoil::slurp $out TEST test] [glob -nocomplain -directory $folder keeps.vams.part*]
} -result [list 1 "earlier\n" {}]

test veriloga-tables-no-runs "the generator refuses to run without naming the runs" -body {
    set status [catch {exec tclsh $generator -ends $hand/ends -cal $hand/cal -out [file join $folder no_runs.vams] 2>@1} output]
    list $status [string match "*-runs is missing*" $output] [file exists [file join $folder no_runs.vams]]
} -result {1 1 0}

# Run the cal bench with the model in place of the transistor VCO
set wrapper [file join $folder wrapper.spice]
set channel [open $wrapper w]
puts $channel [join [list "* hopcoil_vco by its Verilog-A model" \
    ".subckt hopcoil_vco vdd vdd_buf vss vtune band\[3\] band\[2\] band\[1\] band\[0\] outp outn clk" \
    "Nvco vdd vdd_buf vss vtune band\[3\] band\[2\] band\[1\] band\[0\] outp outn clk hopcoil_vco_va" \
    ".model hopcoil_vco_va hopcoil_vco corner=\"tt\"" \
    ".ends"] \n]
close $channel

# Give a cal run the model's library in its .spiceinit
proc cal_model {name target model} {
    set dir [file join $::folder $name]
    set environment [bench_environment $dir]
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "osdi $::osdi"
    close $channel
    set status [catch {exec env {*}$environment HOPCOIL_VCO_MODEL=$model SIGNOFF_TARGET_GHZ=$target \
        tclsh [file join $::root benches cal.tcl] 2>@1} output]
    return [list $status $output]
}

foreach {target code} $transistor {
    test veriloga-cal-$target "the cal bench on the model settles on code $code at $target GHz at tt, as on the transistor VCO" -body {
        lassign [cal_model cal_$target $target $wrapper] status output
        if {$status || ![regexp -line {^code = (\d+)$} $output -> got]} {
            error "the cal bench on the model failed: $output"
        }
        regexp -line {^codes counted in turn: (.*)$} $output -> trail
        say "cal on the model at $target GHz: codes counted in turn $trail; settled on $got"
        set got
    } -result $code
}

test veriloga-cal-missing-model "a missing model file stops the cal bench" -body {
    lassign [cal_model cal_missing 2.40 [file join $folder none.spice]] status output
    list $status [string match "*cannot read */none.spice*" $output]
} -result {1 1}

test veriloga-cal-wrong-pins "a model whose pins differ from the cell's stops the cal bench" -body {
    set path [file join $folder swapped.spice]
    set channel [open $path w]
    puts $channel [string map {"outp outn clk\n" "outn outp clk\n"} [hopcoil::slurp $wrapper TEST test]]
    close $channel
    lassign [cal_model cal_swapped 2.40 $path] status output
    list $status [string match "*hopcoil_vco has the pins*outn outp clk*" $output]
} -result {1 1}

# Compile a broken model and compile without OpenVAF
test veriloga-build-broken "make stops clearly when OpenVAF rejects the model" -body {
    set dir [file join $folder broken]
    file mkdir $dir
    file copy -force [file join $views hopcoil_vco_tables.vams] $dir
    set channel [open [file join $dir hopcoil_vco.va] w]
    puts $channel [string map {"endmodule" ""} [hopcoil::slurp [file join $views hopcoil_vco.va] TEST test]]
    close $channel
    set status [catch {exec make -C $root VA_SOURCE=[file join $dir hopcoil_vco.va] \
        VA_OSDI=[file join $dir out hopcoil_vco.osdi] [file join $dir out hopcoil_vco.osdi] 2>@1} output]
    list $status [string match "*could not compile*" $output] [glob -nocomplain -directory [file join $dir out] *.osdi]
} -result {1 1 {}}

test veriloga-build-no-openvaf "make stops clearly when OpenVAF is missing" -body {
    set empty [file join $folder empty_path]
    file mkdir $empty
    set status [catch {exec env PATH=$empty [auto_execok make] -C $root VA_OSDI=[file join $folder no_openvaf hopcoil_vco.osdi] \
        [file join $folder no_openvaf hopcoil_vco.osdi] 2>@1} output]
    list $status [string match "*openvaf is not on PATH*" $output] [file exists [file join $folder no_openvaf hopcoil_vco.osdi]]
} -result {1 1 0}

cleanupTests
