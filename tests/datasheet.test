# Tests of the datasheet's generator
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root doc datasheet.tcl]

set work [scratch datasheet]
set case [file join $root tests cases datasheet]
puts "datasheet: scratch runs in $work"

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a tune table whose bands run evenly from f_high down to f_low
#
# Band 0 at the top of vtune gives f_high and band 15 at its foot f_low,
# as the tune bench's band_high and band_low.
proc tune_table {path f_low f_high} {
    set width 0.15
    set step [expr {($f_high - $f_low - $width) / 15.0}]
    set lines [list [format "%-6s %-5s %-8s %-10s %-10s %-8s" state band vtune_v f_ghz swing_vpk idd_ma]]
    set state 0
    for {set band 0} {$band < 16} {incr band} {
        foreach vtune {0.9 1.8} f [list [expr {$f_high - $width - $band * $step}] [expr {$f_high - $band * $step}]] {
            lappend lines [format "%-6d %-5d %-8.4g %-10.6g %-10.6g %-8.5g" $state $band $vtune $f 1.2 2.8]
            incr state
        }
    }
    write $path "[join $lines \n]\n"
}

# Copy the case into a scratch run and write its tune tables
proc run_case {name} {
    set run [file join $::work $name run]
    file mkdir [file dirname $run]
    file copy $::case $run
    tune_table [file join $run spec tune tt tune_states.txt] 2.15877 2.6587
    tune_table [file join $run spec tune ss_hot tune_states.txt] 2.01273 2.66924
    return $run
}

# Run the generator on a scratch run and return its status and output
proc generate {run args} {
    set out [file join [file dirname $run] out]
    set options [list -run $run -sizes [file join $run sizes.tcl] -limits [file join $run limits.toml] \
        -out $out -work [file join [file dirname $run] work] -label "the test case" {*}$args]
    set status [catch {exec tclsh [file join $::root doc datasheet.tcl] {*}$options 2>@1} output]
    return [list $status $output]
}

# Replace one line of a file that matches a pattern
proc edit {path pattern replacement} {
    set lines [split [slurp $path] \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line of $path matches $pattern"
    }
    write $path [join [lreplace $lines $index $index {*}$replacement] \n]
}

test datasheet-case "the case gives the datasheet and both plots, with the least margins in bold" -body {
    set run [run_case good]
    lassign [generate $run] status output
    set out [file join $work good out]
    set text [slurp [file join $out datasheet.rst]]
    set png [lmap name {datasheet_bands.png datasheet_cal.png} {
        set channel [open [file join $out $name] rb]
        set magic [read $channel 8]
        close $channel
        expr {$magic eq "\x89PNG\r\n\x1a\n"}
    }]
    list $status $png [glob -nocomplain -directory $out *.part*] \
        [regexp {\nband_low +at most 2.30 GHz +\*\*2.1588\*\* +2.0127 } $text] \
        [regexp {\nband_high +at least 2.50 GHz +\*\*2.6587\*\* +2.6692 } $text] \
        [regexp {\ngm_rp +at least 2 +3.7569 +\*\*2.2286\*\* +11.4%} $text] \
        [regexp {code 5 in 2 samples} $text] [regexp {from the test case} $text] [regexp {@[A-Z_]+@} $text]
} -result {0 {1 1} {} 1 1 1 1 1 0}

test datasheet-missing-values "a run without values.csv stops naming the file and writes nothing" -body {
    set run [run_case missing_values]
    file delete [file join $run spec values.csv]
    lassign [generate $run] status output
    list $status [string match "*cannot read the sign-off figures*[file join $run spec values.csv]*" $output] \
        [file exists [file join $work missing_values out datasheet.rst]]
} -result {1 1 0}

test datasheet-garbled-values "a figure that is no number stops naming the file and line" -body {
    set run [run_case garbled_values]
    edit [file join $run spec values.csv] {^gm_rp,ss_hot,} {gm_rp,ss_hot,2.2x861,,layout}
    lassign [generate $run] status output
    list $status [string match "*[file join $run spec values.csv] line 7 *" $output]
} -result {1 1}

test datasheet-cut-values "a values.csv without one corner's figure stops naming the row and corner" -body {
    set run [run_case cut_values]
    edit [file join $run spec values.csv] {^cal_reach,ss_hot target_ghz=2.5,} {}
    lassign [generate $run] status output
    list $status [string match "*has no figure of row cal_reach at ss_hot target_ghz=2.50*" $output]
} -result {1 1}

test datasheet-schematic-values "a figure of the schematic stops the datasheet, which quotes the extraction" -body {
    set run [run_case schematic_values]
    edit [file join $run spec values.csv] {^band_low,tt,} {band_low,tt,2.15877,GHz,schematic}
    lassign [generate $run] status output
    list $status [string match "*line 2 is on the schematic netlist*" $output]
} -result {1 1}

test datasheet-missing-tune "a run without one corner's tune table stops naming the table" -body {
    set run [run_case missing_tune]
    file delete [file join $run spec tune ss_hot tune_states.txt]
    lassign [generate $run] status output
    list $status [string match "*cannot read the tune table [file join $run spec tune ss_hot tune_states.txt]*" $output]
} -result {1 1}

test datasheet-garbled-tune "a tune table with a word for a frequency stops naming the table and line" -body {
    set run [run_case garbled_tune]
    edit [file join $run spec tune tt tune_states.txt] {^5 } {"5      2     1.8      fast       1.2        2.8"}
    lassign [generate $run] status output
    list $status [string match "*[file join $run spec tune tt tune_states.txt] line 7 holds 'fast', not a number*" $output]
} -result {1 1}

test datasheet-tune-band-missing "a tune table without one band's state stops naming the band" -body {
    set run [run_case band_missing]
    edit [file join $run spec tune tt tune_states.txt] {^31 } {}
    lassign [generate $run] status output
    list $status [string match "*has no state of band 15 at 1.8 V*" $output]
} -result {1 1}

# Hold a tune table to values.csv just inside and just past its tolerance
proc tune_off {name scale} {
    set run [run_case $name]
    tune_table [file join $run spec tune ss_hot tune_states.txt] [expr {2.01273 * $scale}] 2.66924
    return [generate $run]
}

test datasheet-tune-inside "a tune table 0.009% off values.csv is taken" -body {
    lindex [tune_off tune_inside 1.00009] 0
} -result 0

test datasheet-tune-past "a tune table 0.011% off values.csv stops as from another run" -body {
    lassign [tune_off tune_past 1.00011] status output
    list $status [string match "*so the two are from different runs*" $output]
} -result {1 1}

test datasheet-missing-cal-log "a run without one cal log stops naming the log" -body {
    set run [run_case missing_cal]
    file delete [file join $run spec cal tt_target_ghz_2.4_sample_2 command.log]
    lassign [generate $run] status output
    list $status [string match "*cannot read the cal run's log [file join $run spec cal tt_target_ghz_2.4_sample_2 command.log]*" $output]
} -result {1 1}

test datasheet-other-sizes "a size file whose spiral is not the run's stops the datasheet" -body {
    set run [run_case other_sizes]
    edit [file join $run sizes.tcl] {^set spiral\(w\)} {"set spiral(w) 7.80"}
    lassign [generate $run] status output
    list $status [string match "*gives spiral(w) 7.80 where the run read back 7.790*" $output]
} -result {1 1}

test datasheet-unknown-port "an FSM port that the datasheet does not describe stops it" -body {
    set run [run_case unknown_port]
    set verilog [file join $work unknown_port band_select.v]
    write $verilog [string map {"output reg out_of_range" "output reg out_of_range,\n    output reg locked"} [slurp [file join $root rtl band_select.v]]]
    lassign [generate $run -verilog $verilog] status output
    list $status [string match "*port locked that the datasheet does not describe*" $output]
} -result {1 1}

test datasheet-keeps-old "a failed run leaves the datasheet of the last good run as it was" -body {
    set run [run_case keeps_old]
    lassign [generate $run] status
    set out [file join $work keeps_old out]
    set before [snapshot $out]
    edit [file join $run spec values.csv] {^area,} {"area,the bounding box of hopcoil_vco,,um2,layout"}
    lassign [generate $run] failed output
    list $status $failed [changed $before [snapshot $out]]
} -result {0 1 {}}

test datasheet-no-gnuplot "a PATH without gnuplot stops the datasheet" -body {
    set run [run_case no_gnuplot]
    set bin [file join $work no_gnuplot bin]
    file mkdir $bin
    file link -symbolic [file join $bin tclsh] [auto_execok tclsh]
    set saved $env(PATH)
    set env(PATH) $bin
    set status [catch {exec [file join $bin tclsh] [file join $root doc datasheet.tcl] -run $run -sizes [file join $run sizes.tcl] \
        -limits [file join $run limits.toml] -out [file join $work no_gnuplot out] -work [file join $work no_gnuplot work] \
        -label "the test case" 2>@1} output]
    set env(PATH) $saved
    list $status [string match "*gnuplot is not on PATH*" $output] [file exists [file join $work no_gnuplot out datasheet.rst]]
} -result {1 1 0}

test datasheet-make-missing-run "make datasheet stops on a run without figures and writes no datasheet" -body {
    set out [file join $work make_missing out]
    set status [catch {exec make -C $root datasheet RUN=[file join $work make_missing run] DATASHEET_OUT=$out 2>@1} output]
    list $status [string match "*cannot read the sign-off figures [file join $work make_missing run spec values.csv]*" $output] \
        [file exists [file join $out datasheet.rst]]
} -result {1 1 0}

# Mark the least margin of one row at two corners, given as {corner value ...}
proc marked {side bound values} {
    set row [dict create name row side $side bound $bound unit V stretch 0 samples 0 at {}]
    set items [lmap {corner value} $values {dict create corner $corner at {} sample 0 where $corner value $value}]
    set text [sheet::rows_table [list $row] [dict create row $items] {tt ss_hot}]
    regexp -inline {\*\*[^*]+\*\*} $text
}

test datasheet-least-max-first "a max row marks the larger figure when it comes first" -body {
    marked max 1.95 {tt 1.90 ss_hot 1.80}
} -result {**1.9000**}

test datasheet-least-max-second "a max row marks the larger figure when it comes second" -body {
    marked max 1.95 {tt 1.80 ss_hot 1.90}
} -result {**1.9000**}

test datasheet-least-min-first "a min row marks the smaller figure when it comes first" -body {
    marked min 2 {tt 2.1 ss_hot 3.5}
} -result {**2.1000**}

test datasheet-least-min-second "a min row marks the smaller figure when it comes second" -body {
    marked min 2 {tt 3.5 ss_hot 2.1}
} -result {**2.1000**}

test datasheet-least-order-corner "the mark stays on the corner of the least margin in either order" -body {
    set row [dict create name row side max bound 1.95 unit V stretch 0 samples 0 at {}]
    lmap values {{tt 1.90 ss_hot 1.80} {tt 1.80 ss_hot 1.90}} {
        set items [lmap {corner value} $values {dict create corner $corner at {} sample 0 where $corner value $value}]
        dict get [sheet::worst $row $items] corner
    }
} -result {tt ss_hot}

# Write the margin of a max row of 1.95 V for a figure
proc margin_of {value} {
    set row [dict create name row side max bound 1.95 unit V]
    sheet::margin_text $row [sheet::margin $row $value]
}

test datasheet-margin-at-bound "a figure at its bound has no margin and is met" -body {
    margin_of 1.95
} -result 0.0%

test datasheet-margin-past-bound "a figure just past its bound is marked missed" -body {
    margin_of 1.951
} -result {-0.1% (missed)}

test datasheet-margin-zero-bound "a margin to a bound of 0 is given in points" -body {
    set row [dict create name reach side min bound 0 unit %]
    sheet::margin_text $row [sheet::margin $row 0.77384]
} -result {0.77384 points}

cleanupTests
