# Calibration bench tests at tt

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch cal]
set settings [hopcoil::cosim::settings [file join $root rtl band_select.tcl]]
set library [file join $root build cosim band_select.so]

# Start one bench in the background
proc launch {name script args} {
    set dir [file join $::folder $name]
    set extra [lassign $args arguments]
    set channel [open "|env [bench_environment $dir] $extra tclsh [file join $::root benches $script] $arguments 2>@1" r]
    dict set ::runs $name [list $channel [clock milliseconds]]
    puts "cal: started $name"
    flush stdout
}

# Wait for one bench and return its exit status and output
proc finish {name} {
    lassign [dict get $::runs $name] channel begun
    set output [read $channel]
    set status [catch {close $channel}]
    puts "cal: $name took [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s, exit status $status"
    if {$status} {
        puts $output
    }
    return [list $status $output]
}

# Read one printed figure or fail naming it
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![hopcoil::finite $value]} {
        error "no number $name in the bench output"
    }
    return $value
}

# Read the band frequencies of a tune run at the calibration voltage
proc band_table {output} {
    set freqs {}
    for {set code 0} {$code < 16} {incr code} {
        lappend freqs [expr {[figure $output [format f_ghz_band%02d_cal $code]] * 1e9}]
    }
    return $freqs
}

# Run the tune bench in both modes and a cal run at 2.40 GHz together
puts "cal: running the tune bench at vtune_cal and at both ends, and a cal run at 2.40 GHz"
set runs {}
launch tune_cal tune.tcl cal
launch tune tune.tcl {}
launch cal_240 cal.tcl {} SIGNOFF_TARGET_GHZ=2.40

# Run the tune bench at vtune_cal on the extraction too, which signoff holds
puts "cal: signoff extract of hopcoil_vco"
set extract_status [catch {exec signoff extract [file join $root signoff hopcoil.toml] hopcoil_vco 2>@1} extract_output]
puts "cal: signoff extract ended with status $extract_status"
if {$extract_status} {
    puts $extract_output
}
launch tune_cal_extracted tune.tcl cal SIGNOFF_NETLIST=[file join $root build extracted hopcoil_vco.spice] HOPCOIL_SPIRAL=gds
lassign [finish tune_cal] status tune_cal
set freqs [band_table $tune_cal]
puts "cal: band frequencies at vtune_cal: [join [lmap f $freqs {format %.4f [expr {$f / 1e9}]}] {, }] GHz"

# Place targets just inside and just outside bands 0 and 15, and one 2% above band 0
set f0 [lindex $freqs 0]
set f15 [lindex $freqs 15]
set edges [dict create band0_inside [expr {$f0 * 0.998}] band0_outside [expr {$f0 * 1.005}] \
    band15_inside [expr {$f15 * 1.002}] band15_outside [expr {$f15 * 0.995}] band0_far [expr {$f0 * 1.02}]]
dict for {name target} $edges {
    launch cal_$name cal.tcl {} SIGNOFF_TARGET_GHZ=[format %.6g [expr {$target / 1e9}]]
}

lassign [finish tune] status tune
lassign [finish cal_240] status cal_240

# Check the settled code and error at 2.40 GHz against the tune bench
#
# The code must be one that the FSM can reach from the tune bench's
# band table, and its frequency must match that band's within 0.25%,
# below the least band step, so an off-by-one code fails.
test cal-second-code "the code at 2.40 GHz is one the tune bench's bands allow, at that band's frequency" -body {
    set code [figure $cal_240 code]
    set allowed [hopcoil::cosim::outcomes $settings $freqs 2.40e9]
    set f [expr {[figure $cal_240 f_cal_ghz] * 1e9}]
    puts "cal: code $code at [format %.6g [expr {$f / 1e9}]] GHz; the tune bench's bands allow $allowed, band $code at [format %.6g [expr {[lindex $freqs $code] / 1e9}]] GHz"
    list [expr {$code in $allowed}] [near $f [lindex $freqs $code] 0.0025]
} -result {1 ok}

test cal-second-error "error_pct and its sign at 2.40 GHz match the tune bench's band" -body {
    set code [figure $cal_240 code]
    set want [expr {100.0 * ([lindex $freqs $code] - 2.40e9) / 2.40e9}]
    set got [figure $cal_240 offset_pct]
    puts "cal: offset [format %.4g $got]% against [format %.4g $want]% from the tune bench"
    list [expr {abs($got - $want) < 0.25}] [expr {abs([figure $cal_240 error_pct] - abs($got)) < 1e-9}] \
        [expr {abs($want) < 0.25 || $got * $want > 0}]
} -result {1 1 1}

test cal-second-reach "reach_pct at 2.40 GHz matches the tune bench's ends of the same band" -body {
    set code [figure $cal_240 code]
    set low [expr {[figure $tune [format f_ghz_band%02d_low $code]] * 1e9}]
    set high [expr {[figure $tune [format f_ghz_band%02d_high $code]] * 1e9}]
    set want [expr {100.0 * min(2.40e9 - min($low, $high), max($low, $high) - 2.40e9) / 2.40e9}]
    set got [figure $cal_240 reach_pct]
    puts "cal: reach [format %.4g $got]% against [format %.4g $want]% from the tune bench's band $code"
    expr {abs($got - $want) < 0.2}
} -result 1

# Hold the chosen windows over every target between bands 15 and 0
test cal-windows-any-target "the FSM's worst error over any target at tt stays within 1.5%" -body {
    set targets {}
    for {set f $f15} {$f <= $f0} {set f [expr {$f + 2e6}]} {
        lappend targets $f
    }
    lassign [hopcoil::cosim::worst $settings $freqs $targets] error target code
    puts [format "cal: worst error %.3f%% at %.4f GHz on code %d over %d targets" $error [expr {$target / 1e9}] $code [llength $targets]]
    expr {$error < 1.5}
} -result 1

# Hold the same windows over the band table of the extraction
lassign [finish tune_cal_extracted] status tune_cal_extracted
test cal-windows-any-target-extracted "the FSM's worst error over any target at tt on the extraction stays within 1.5%" -body {
    set extracted [band_table $tune_cal_extracted]
    puts "cal: band frequencies at vtune_cal on the extraction: [join [lmap f $extracted {format %.4f [expr {$f / 1e9}]}] {, }] GHz"
    set targets {}
    for {set f [lindex $extracted 15]} {$f <= [lindex $extracted 0]} {set f [expr {$f + 2e6}]} {
        lappend targets $f
    }
    lassign [hopcoil::cosim::worst $settings $extracted $targets] error target code
    puts [format "cal: worst error on the extraction %.3f%% at %.4f GHz on code %d over %d targets" $error [expr {$target / 1e9}] $code [llength $targets]]
    expr {$error < 1.5}
} -result 1

# Hold the targets at the ends of the range
set outputs(240) $cal_240
foreach {name code} {band0_inside 0 band0_outside 0 band15_inside 15 band15_outside 15 band0_far 0} {
    lassign [finish cal_$name] status output
    set outputs($name) $output
    set target [dict get $edges $name]
    test cal-$name "a target at [format %.6g [expr {$target / 1e9}]] GHz settles on code $code" -body {
        set got [figure $output code]
        set want [expr {100.0 * abs([lindex $freqs $got] - $target) / $target}]
        puts [format "cal: %s settled on code %d with error_pct %.4g against %.4g from the tune bench" \
            $name $got [figure $output error_pct] $want]
        list $got [expr {abs([figure $output error_pct] - $want) < 0.25}]
    } -result [list $code 1]
}

# Hold out_of_range to the settled band's count where the count decides it
#
# A count reads within one of its mean, and f_cal, read after done, can
# lie a little off the frequency of the last window, so the flag is
# judged only where the target count lies 1.5 counts or more from the
# mean count of the settled band. The run at 2.40 GHz and the one 2%
# above band 0 must both be judged.
test cal-out-of-range "out_of_range is low off the end bands and follows the end band's count at them" -body {
    set problems {}
    set judged {}
    set targets [dict merge $edges {240 2.40e9}]
    foreach name {240 band0_inside band0_outside band15_inside band15_outside band0_far} {
        set code [figure $outputs($name) code]
        set flag [figure $outputs($name) out_of_range]
        set count [hopcoil::cosim::target $settings [dict get $targets $name]]
        set mean [hopcoil::cosim::edges $settings [expr {[figure $outputs($name) f_cal_ghz] * 1e9}]]
        set want either
        if {$code == 0 || $code == 15} {
            set beyond [expr {$code == 0 ? $count - $mean : $mean - $count}]
            if {$beyond >= 1.5} {
                set want 1
            } elseif {$beyond <= -1.5} {
                set want 0
            }
        } else {
            set want 0
        }
        puts [format "cal: %s settled on code %d, target count %d against %.2f, out_of_range %s, judged %s" \
            $name $code $count $mean $flag $want]
        if {$flag ni {0 1} || ($want ne "either" && $flag != $want)} {
            lappend problems "$name: out_of_range $flag, not $want"
        }
        if {$want ne "either"} {
            lappend judged $name
        }
    }
    list $problems [expr {"240" in $judged && "band0_far" in $judged}]
} -result {{} 1}

# Refuse a garbled target before any simulation
test cal-garbled-target "a garbled target stops the bench" -body {
    set status [catch {exec env {*}[bench_environment [file join $folder garbled]] SIGNOFF_TARGET_GHZ=2.4GHz \
        tclsh [file join $root benches cal.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_TARGET_GHZ is not a positive number*" $output]
} -result {1 1}

test cal-target-too-wide "a target whose count overflows the FSM stops the bench" -body {
    set status [catch {exec env {*}[bench_environment [file join $folder wide]] SIGNOFF_TARGET_GHZ=50 \
        tclsh [file join $root benches cal.tcl] 2>@1} output]
    list $status [string match "*outside 1 to 4095*" $output]
} -result {1 1}

# Refuse a missing, stale or broken FSM model
test cal-missing-model "a missing Verilator model stops the bench" -body {
    set status [catch {exec env {*}[bench_environment [file join $folder missing]] SIGNOFF_TARGET_GHZ=2.4 \
        HOPCOIL_COSIM_LIBRARY=[file join $folder none band_select.so] tclsh [file join $root benches cal.tcl] 2>@1} output]
    list $status [string match "*no FSM model*make build/cosim/band_select.so*" $output]
} -result {1 1}

test cal-stale-model "a model built with other parameters stops the bench" -body {
    set dir [file join $folder stale]
    file mkdir $dir
    file copy -force $library [file join $dir band_select.so]
    set channel [open [file join $dir band_select.flags] w]
    puts $channel [hopcoil::cosim::flags [dict replace $settings WINDOW 17]]
    close $channel
    set status [catch {exec env {*}[bench_environment [file join $folder stale_run]] SIGNOFF_TARGET_GHZ=2.4 \
        HOPCOIL_COSIM_LIBRARY=[file join $dir band_select.so] tclsh [file join $root benches cal.tcl] 2>@1} output]
    list $status [string match "*was built with*-GWINDOW=17*" $output]
} -result {1 1}

test cal-unloadable-model "a model that ngspice cannot load stops the bench" -body {
    set dir [file join $folder unloadable]
    file mkdir $dir
    set channel [open [file join $dir band_select.so] w]
    puts $channel "not a library"
    close $channel
    file copy -force [file join $root build cosim band_select.flags] [file join $dir band_select.flags]
    set status [catch {exec env {*}[bench_environment [file join $folder unloadable_run]] SIGNOFF_TARGET_GHZ=2.4 \
        HOPCOIL_COSIM_LIBRARY=[file join $dir band_select.so] tclsh [file join $root benches cal.tcl] 2>@1} output]
    list $status [string match "*Cannot open shared library*" $output]
} -result {1 1}

# Build the model without Verilator on PATH, and from broken Verilog
test cal-build-no-verilator "make stops clearly when Verilator is missing" -body {
    set empty [file join $folder empty_path]
    file mkdir $empty
    set status [catch {exec env PATH=$empty [auto_execok make] -C $root COSIM_DIR=[file join $folder no_verilator] \
        [file join $folder no_verilator band_select.so] 2>@1} output]
    list $status [string match "*verilator is not on PATH*" $output]
} -result {1 1}

test cal-build-broken "make stops clearly when Verilator rejects the Verilog" -body {
    set status [catch {exec make -C $root COSIM_DIR=[file join $folder broken] \
        COSIM_SOURCE=[file join $root tests cases broken band_select.v] [file join $folder broken band_select.so] 2>@1} output]
    list $status [string match "*vlnggen built no library*" $output] [file exists [file join $folder broken band_select.so]]
} -result {1 1 0}

cleanupTests
