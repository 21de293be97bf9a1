# Tests of the corner reader and the device characterisation
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]
set limits [file join $root signoff hopcoil.limits.toml]
set work [scratch characterise]
set cache [file join $work cache]
hopcoil::characterise::configure -root $cache
set corners [hopcoil::corners::read $limits]
proc corner {name} {
    return [hopcoil::corners::find $::corners $name]
}

# Report one figure of a second calculation as the test runs
proc report {text} {
    puts "  $text"
    flush stdout
}

# Corners

test corners-read {seven corners in the order of the limits file} -body {
    lmap corner $corners {dict get $corner name}
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

test corners-tt-nominal {tt has no res or cap, which reads as nom} -body {
    corner tt
} -result {name tt process tt vdd 1.8 temp 27 res nom cap nom}

test corners-ss-cold {ss_cold carries its passive corner} -body {
    corner ss_cold
} -result {name ss_cold process ss vdd 1.8 temp -40 res high cap high}

foreach {name file pattern} {
    garbled corners_garbled.toml {*garbled line*corners_garbled.toml line 8: temp 27*}
    missing corners_missing_temp.toml {*table on line 8 of *corners_missing_temp.toml has no temp*}
    unknown corners_unknown_key.toml {*unknown key 'voltage'*corners_unknown_key.toml line 7*}
    none corners_none.toml {*no \[\[corner\]\] table in *corners_none.toml*}
    number corners_bad_number.toml {*vdd is not a number in *corners_bad_number.toml line 5*}
    lone corners_lone_res.toml {*line 2 of *corners_lone_res.toml gives res and cap at different levels*}
    absent corners_absent.toml {*cannot read *corners_absent.toml*}
} {
    test corners-fail-$name "a $name corner file fails naming the file and line" -body {
        hopcoil::corners::read [file join $cases $file]
    } -returnCodes error -match glob -result $pattern
}

test corners-find-unknown {an unknown corner name fails listing the known ones} -body {
    hopcoil::corners::find $corners nn_warm
} -returnCodes error -match glob -result "*no corner named 'nn_warm'*tt, tt_cold*"

test corners-header-ss-cold {the ss_cold header equals the sign-off tool's} -body {
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set want ".param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
"
    foreach part {
        continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
        continuous/parameters_cap_high.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/ss.spice corners/ss/specialized_cells.spice
        rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice
    } {
        append want ".include $folder/$part\n"
    }
    append want ".temp -40\n.param vdd=1.8\n"
    expr {[hopcoil::corners::header [corner ss_cold]] eq $want ? "equal" : [hopcoil::corners::header [corner ss_cold]]}
} -result equal

test corners-header-tt {tt takes the nominal passive files} -body {
    set text [hopcoil::corners::header [corner tt]]
    list [regexp -all {parameters_res_nom|parameters_cap_nom|res_typical__cap_typical} $text] \
        [regexp -all {_high|_low} $text] [lrange [split [string trim $text] \n] end-1 end]
} -result {4 0 {{.temp 27} {.param vdd=1.8}}}

test corners-header-ff-hot {ff_hot takes the low passive files} -body {
    regexp -all {parameters_fet_ff|parameters_res_low|parameters_cap_low|res_low__cap_low} \
        [hopcoil::corners::header [corner ff_hot]]
} -result 5

test corners-header-nokit {a made-up kit fails naming its folder} -body {
    hopcoil::corners::header [corner tt] -kit nokit
} -returnCodes error -match glob -result "*kit 'nokit' has no model folder */nokit/libs.tech/combined*"

test corners-header-missing-file {a kit whose include is missing fails naming the file} -body {
    hopcoil::corners::header [corner ss_cold] -root [file join $cases brokenkit]
} -returnCodes error -match glob -result "*section ss of */brokenkit/sky130A/libs.tech/combined/sky130.lib.spice includes */continuous/absent.spice, which cannot be read*"

test corners-header-no-section {a process the kit's library lacks fails naming the section} -body {
    hopcoil::corners::header [corner ff_hot] -root [file join $cases brokenkit]
} -returnCodes error -match glob -result "*no section '.lib ff' in */brokenkit/sky130A/libs.tech/combined/sky130.lib.spice*"

# Arguments

foreach {name call pattern} {
    mos-w {mos tt nfet_01v8 2x 0.15 0.9 0 0.5} {*mos: w '2x' is not a number*}
    mos-vds {mos tt nfet_01v8 2 0.15 diod 0 0.5} {*mos: vds 'diod' is not a number*}
    mos-model {mos tt nfet 2 0.15 0.9 0 0.5} {*mos: model 'nfet' is not one of*}
    mos-list {mos tt nfet_01v8 2 0.15 0.9 0 {0.5 x}} {*mos: vgs_list value 'x' is not a number*}
    mos-empty {mos tt nfet_01v8 2 0.15 0.9 0 {}} {*mos: vgs_list '' is not a list of numbers*}
    mos-corner {mos nn_warm nfet_01v8 2 0.15 0.9 0 0.5} {*no corner named 'nn_warm'*}
    mos-option {mos tt nfet_01v8 2 0.15 0.9 0 0.5 -cache x} {*unknown option '-cache'*}
    current-id {mos_at_current tt nfet_01v8 2 0.15 0.9 0 abc} {*mos_at_current: id 'abc' is not a number*}
    current-zero {mos_at_current tt nfet_01v8 2 0.15 0.9 0 0} {*id must be positive, not 0*}
    current-range {mos_at_current tt nfet_01v8 2 0.15 0.9 0 1e-4 -range {1 1}} {*two equal ends*}
    bank-rb {bank_unit tt 3 3 4 0.15 2 0.9 1e5x 2.4e9} {*bank_unit: rb '1e5x' is not a number*}
    bank-nf {bank_unit tt 3 3 4 0.15 1.5 0.9 1e5 2.4e9} {*bank_unit: sw_nf '1.5' is not a whole number*}
    varactor-f {varactor tt 4 0.5 1 1.8 0 {}} {*varactor_grid: f '' is not a number*}
    varactor-vgate {varactor tt 4 0.5 1 high 0 2.4e9} {*varactor: vgate 'high' is not a number*}
    grid-vtune {varactor_grid tt 4 0.5 1 1.8 {0 x} 2.4e9} {*vtune_list value 'x' is not a number*}
    resistor-l {resistor tt res_high_po 1 -3} {*resistor: l must be positive, not -3*}
    resistor-model {resistor tt res_generic_po 1 3} {*resistor: model 'res_generic_po' is not one of*}
    admittance-dc {admittance tt "C1 a 0 1p" a z 1e9} {*admittance: dc 'z' is not a number*}
    admittance-end {admittance tt "C1 a 0 1p\n.end" a 0 1e9} {*no .control, .endc or .end card*}
} {
    test characterise-argument-$name "a garbled argument fails naming it: $call" -body {
        hopcoil::characterise::[lindex $call 0] {*}[lrange $call 1 end]
    } -returnCodes error -match glob -result $pattern
}

# Cache

test characterise-cache-first {a first run writes its cache file} -body {
    set first [dict get [hopcoil::characterise::resistor tt res_high_po 1 50] r]
    set files [glob -directory [file join $cache tt] resistor-*.txt]
    report "res_high_po w=1 l=50 at tt: r = $first ohm, cached in [file tail [lindex $files 0]]"
    llength $files
} -result 1

# Rewrite the r line of the cache file
proc spoil {replacement} {
    set path [lindex [glob -directory [file join $::cache tt] resistor-*.txt] 0]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regsub -line {^r = .*$} $text $replacement text] != 1} {
        error "no r line in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

foreach {name replacement} {garbled "r = 12x" nonfinite "r = inf" missing "" twice "r = 1\nr = 1" stray "r 16000"} {
    test characterise-cache-$name "a $name cache entry is rebuilt to the first value" -body {
        set path [spoil $replacement]
        set again [dict get [hopcoil::characterise::resistor tt res_high_po 1 50] r]
        set channel [open $path r]
        set lines [regexp -all -line {^r = } [read $channel]]
        close $channel
        list [expr {$again == $first}] $lines
    } -result {1 1}
}

test characterise-cache-stays-bad {a garbled entry whose rebuild cannot run stops naming the log} -body {
    spoil "r = 12x"
    hopcoil::characterise::resistor tt res_high_po 1 50 -pdk-root [file join $cases brokenkit]
} -returnCodes error -match glob -result "*ngspice run of *resistor-*.spice failed (Error: Could not find include file /nonexistent/hopcoil/models_fet.spice); see *resistor-*.log"

# Run the stand-in ngspice in one way of failing
proc fake {mode} {
    set ::env(HOPCOIL_FAKE) $mode
    try {
        hopcoil::characterise::resistor tt res_high_po 1 50 -ngspice [file join $::cases fake_ngspice]
    } finally {
        unset ::env(HOPCOIL_FAKE)
    }
}

foreach {mode pattern} {
    garbled {*printed a value of r that is not a finite number on line 2 of *resistor-*.log: r = 12x}
    nonfinite {*printed a value of r that is not a finite number on line 2 of *resistor-*.log: r = nan}
    missing {*ngspice printed no r; see *resistor-*.log}
    twice {*printed r twice, again on line 2 of *resistor-*.log*}
    error {*reported an error on line 2 of *resistor-*.log: Error: no such vector v(a)}
    silent {*gave no output; see *resistor-*.log}
    exit {*failed (child process exited abnormally); see *resistor-*.log}
} {
    test characterise-rebuild-$mode "a spoiled entry rebuilt by a $mode run stops with an error" -body {
        spoil "r = 12x"
        fake $mode
    } -returnCodes error -match glob -result $pattern
}

test characterise-rebuild-no-zero {the spoiled entry is never read as zero} -body {
    spoil ""
    catch {fake missing}
    set again [dict get [hopcoil::characterise::resistor tt res_high_po 1 50] r]
    expr {$again == $first}
} -result 1

test characterise-ngspice-missing {an ngspice that cannot be found stops naming the log} -body {
    hopcoil::characterise::resistor tt res_high_po 1 51 -ngspice [file join $work no_ngspice]
} -returnCodes error -match glob -result "*ngspice run of *resistor-*.spice failed*see *resistor-*.log"

# Second calculations

test characterise-mim-kit {the MIM unit at ss_cold equals the kit's ca*(w+dw)*(l+dw) within 3%} -body {
    set mim [dict get [hopcoil::stack::read] mim high]
    set ca [dict get $mim ca_f_per_um2]
    set dw [dict get $mim dw_um]
    set unit [hopcoil::characterise::bank_unit ss_cold 3 5 4 0.15 2 0.9 1e5 2.4e9]
    set want [expr {$ca * (3 + $dw) * (5 + $dw)}]
    report [format "c_mim 3 x 5 um at ss_cold: %.4g fF, kit expression %.4g fF (ca %.4g fF/um2, dw %.4g um)" \
        [expr {[dict get $unit c_mim] * 1e15}] [expr {$want * 1e15}] [expr {$ca * 1e15}] $dw]
    near [dict get $unit c_mim] $want 0.03
} -result ok

test characterise-bank-on-off {the on unit is near the MIM and the off unit far below it} -body {
    set unit [hopcoil::characterise::bank_unit ss_cold 3 5 4 0.15 2 0.9 1e5 2.4e9]
    report [format "bank unit at ss_cold: c_on %.4g fF, r_on %.4g ohm, c_off %.4g fF, r_off %.4g ohm" \
        [expr {[dict get $unit c_on] * 1e15}] [dict get $unit r_on] [expr {[dict get $unit c_off] * 1e15}] [dict get $unit r_off]]
    list [near [dict get $unit c_on] [dict get $unit c_mim] 0.02] [expr {[dict get $unit c_off] < 0.5 * [dict get $unit c_on]}]
} -result {ok 1}

# Take n = 1.2 to 1.6 for the slope factor of a long finger in weak inversion
test characterise-weak-inversion {gm/id of one finger at vgs 0.35 lies between 1/(1.6 UT) and 1/(1.2 UT)} -body {
    set point [lindex [hopcoil::characterise::mos tt nfet_01v8 2 1 0.9 0 0.35] 0]
    set ut [expr {1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]
    set ratio [expr {[dict get $point gm] / [dict get $point id]}]
    set n [expr {1.0 / ($ratio * $ut)}]
    report [format "nfet_01v8 w=2 l=1 vgs=0.35 vds=0.9 at tt: gm/id %.4g 1/V, vth %.4g V, n = %.4g" $ratio [dict get $point vth] $n]
    list [expr {[dict get $point vgs] < [dict get $point vth] - 0.2}] [expr {$n >= 1.2 && $n <= 1.6}]
} -result {1 1}

test characterise-switch-gds {the on switch's r_on against 1/gds of its fingers at vds 0 within 25%} -body {
    set unit [hopcoil::characterise::bank_unit tt 3 3 8 0.15 2 0.9 1e5 2.4e9]
    set point [lindex [hopcoil::characterise::mos tt nfet_01v8 4 0.15 0 0 1.8] 0]
    set want [expr {1.0 / (2 * [dict get $point gds])}]
    report [format "r_on of 2 fingers of 4 um at tt: %.4g ohm, 1/(2 gds) %.4g ohm" [dict get $unit r_on] $want]
    near [dict get $unit r_on] $want 0.25
} -result ok

# Hold r_on against the terminal resistance too, which counts the source and drain series resistance
test characterise-switch-terminal {the on switch's r_on against vds/id at 5 mV within 3%} -body {
    set unit [hopcoil::characterise::bank_unit tt 3 3 8 0.15 2 0.9 1e5 2.4e9]
    set point [lindex [hopcoil::characterise::mos tt nfet_01v8 4 0.15 0.005 0 1.8] 0]
    set want [expr {0.005 / (2 * [dict get $point id])}]
    report [format "r_on of 2 fingers of 4 um at tt: %.4g ohm, vds/(2 id) %.4g ohm" [dict get $unit r_on] $want]
    near [dict get $unit r_on] $want 0.03
} -result ok

# Read a parameter of res_high_po from one of the kit's model files
proc high_po_value {file pattern} {
    set continuous [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set factor [hopcoil::stack::corner_factor [file join $continuous sky130.lib.spice]]
    set path [file join $continuous $file]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$pattern\\s*=\\s*(\\S+)" $text line value]} {
        error "no $pattern in $path"
    }
    return [hopcoil::stack::kit_value $value $factor $path $line]
}

# Scale the body's sheet resistance to the corner's temperature from the model's tnom of 30 C
foreach {name level} {tt nom ss_hot high ff_cold low} {
    test characterise-resistor-$name "res_high_po w=1 l=50 at $name against rsh*l/w within 6%" -body {
        set sheet [high_po_value parameters_res_$level.spice sw_sky130_fd_pr__res_high_po_rs]
        set tc1 [high_po_value models_resistors.spice tc1sky130_fd_pr__res_generic_pobody]
        set tc2 [high_po_value models_resistors.spice tc2sky130_fd_pr__res_generic_pobody]
        set rise [expr {[dict get [corner $name] temp] - 30.0}]
        set want [expr {$sheet * 50 * (1 + $tc1 * $rise + $tc2 * $rise * $rise)}]
        set r [dict get [hopcoil::characterise::resistor $name res_high_po 1 50] r]
        report [format "res_high_po w=1 l=50 at %s: r %.5g ohm, rsh*l/w %.5g ohm (rsh %g at 30 C, %.5g ohm at %s C)" \
            $name $r [expr {$sheet * 50}] $sheet $want [dict get [corner $name] temp]]
        near $r $want 0.06
    } -result ok
}

test characterise-varactor-cgg {the varactor at high inversion against cgg of mos at the same bias within 3%} -body {
    set entry [lindex [hopcoil::characterise::varactor tt 4 0.5 1 1.8 0 2.4e9] 0]
    set point [lindex [hopcoil::characterise::mos tt nfet_01v8 4 0.5 0 0 1.8] 0]
    report [format "varactor w=4 l=0.5 at vgate 1.8, vtune 0: c_par %.4g fF, c %.4g fF, cgg %.4g fF" \
        [expr {[dict get $entry c_par] * 1e15}] [expr {[dict get $entry c] * 1e15}] [expr {[dict get $point cgg] * 1e15}]]
    list [near [dict get $entry c_par] [dict get $point cgg] 0.03] [near [dict get $entry c] [dict get $point cgg] 0.03]
} -result {ok ok}

test characterise-varactor-depletion {the varactor falls at vtune = vgate, below half its inverted value} -body {
    set entries [hopcoil::characterise::varactor tt 4 0.5 1 1.8 {0 1.8} 2.4e9]
    set high [dict get [lindex $entries 0] c_par]
    set low [dict get [lindex $entries 1] c_par]
    report [format "varactor c_par at vtune 0 and 1.8: %.4g and %.4g fF" [expr {$high * 1e15}] [expr {$low * 1e15}]]
    expr {$low < 0.5 * $high && [dict get [lindex $entries 1] vtune] == 1.8}
} -result 1

test characterise-varactor-grid {the grid holds every gate and tuning voltage and matches the single sweep} -body {
    set grid [hopcoil::characterise::varactor_grid tt 4 0.5 1 {1.8 1.5} {0 0.9} 2.4e9]
    set single [lindex [hopcoil::characterise::varactor tt 4 0.5 1 1.5 0.9 2.4e9] 0]
    list [lmap entry $grid {list [dict get $entry vgate] [dict get $entry vtune]}] \
        [near [dict get [lindex $grid 3] c_par] [dict get $single c_par] 1e-9]
} -result {{{1.8 0} {1.8 0.9} {1.5 0} {1.5 0.9}} ok}

test characterise-admittance {a parallel R and C reads back as g_par and c_par} -body {
    set y [hopcoil::characterise::admittance tt "C1 a 0 1p\nR1 a b 1k\nV1 b 0 0.3" a 0.9 1e9]
    list [near [dict get $y c_par] 1e-12 1e-6] [near [dict get $y g_par] 1e-3 1e-6]
} -result {ok ok}

# Bisection

test characterise-diode {a diode-connected finger runs with its drain on the gate} -body {
    set point [lindex [hopcoil::characterise::mos tt nfet_01v8 2 0.15 diode 0 0.8] 0]
    expr {[dict get $point id] > 0 && [dict get $point gds] > 0}
} -result 1

foreach {name model vds range} {
    nfet-up nfet_01v8 0.9 {0 1.8}
    nfet-down nfet_01v8 0.9 {1.8 0}
    pfet-down pfet_01v8 -0.9 {0 -1.8}
    pfet-up pfet_01v8 -0.9 {-1.8 0}
} {
    test characterise-bisect-$name "bisection of $model over $range meets the current" -body {
        set point [hopcoil::characterise::mos_at_current tt $model 2 0.15 $vds 0 2e-5 -range $range]
        set check [lindex [hopcoil::characterise::mos tt $model 2 0.15 $vds 0 [dict get $point vgs]] 0]
        report [format "%s over %s: vgs %.6g V for id 2e-05 A, sweep at that vgs gives %.6g A" \
            $model $range [dict get $point vgs] [dict get $check id]]
        list [near [dict get $point id] 2e-5 1e-3] [near [dict get $check id] 2e-5 1e-3]
    } -result {ok ok}
}

test characterise-bisect-order {both bracket orders give the same vgs} -body {
    set up [hopcoil::characterise::mos_at_current tt nfet_01v8 2 0.15 0.9 0 2e-5 -range {0 1.8}]
    set down [hopcoil::characterise::mos_at_current tt nfet_01v8 2 0.15 0.9 0 2e-5 -range {1.8 0}]
    near [dict get $up vgs] [dict get $down vgs] 1e-5
} -result ok

test characterise-bisect-diode {a diode-connected finger solves for its current} -body {
    set point [hopcoil::characterise::mos_at_current tt nfet_01v8 4 0.15 diode 0 1e-4]
    near [dict get $point id] 1e-4 1e-3
} -result ok

# Find the current of a finger at the top of its range
set top [dict get [lindex [hopcoil::characterise::mos tt nfet_01v8 2 0.15 0.9 0 1.8] 0] id]
set bottom [dict get [lindex [hopcoil::characterise::mos tt nfet_01v8 2 0.15 0.9 0 0] 0] id]

test characterise-reach-inside-top {a current just inside the top of the range is solved} -body {
    set point [hopcoil::characterise::mos_at_current tt nfet_01v8 2 0.15 0.9 0 [expr {0.99 * $top}]]
    expr {[dict get $point vgs] > 1.7 && [dict get $point vgs] < 1.8}
} -result 1

test characterise-reach-past-top {a current just past the top of the range fails naming it} -body {
    hopcoil::characterise::mos_at_current tt nfet_01v8 2 0.15 0.9 0 [expr {1.01 * $top}]
} -returnCodes error -match glob -result "*drain current id * A of nfet_01v8 w=2 l=0.15 at tt is out of reach*"

test characterise-reach-past-bottom {a current below the leakage at vgs 0 fails naming it} -body {
    hopcoil::characterise::mos_at_current tt nfet_01v8 2 0.15 0.9 0 [expr {0.5 * $bottom}]
} -returnCodes error -match glob -result "*out of reach*"

test characterise-reach-past-top-reversed {a current past the top fails with the range reversed too} -body {
    hopcoil::characterise::mos_at_current tt nfet_01v8 2 0.15 0.9 0 [expr {1.01 * $top}] -range {1.8 0}
} -returnCodes error -match glob -result "*out of reach*"

# Timing

test characterise-timings {every kind of run was timed} -body {
    set timings [hopcoil::characterise::timings]
    foreach kind {mos mos_at_current bank_unit varactor resistor admittance} {
        dict with timings $kind {
            report [format "%s: %d ngspice runs in %.2f s, %.2f s a run" $kind $runs $seconds [expr {$seconds / $runs}]]
        }
    }
    expr {[dict get $timings mos runs] > 0 && [dict get $timings bank_unit runs] > 0}
} -result 1

cleanupTests
