# Tests of the tank sizing

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch tank]
set limits [file join $root signoff hopcoil.limits.toml]
set rows [hopcoil::tank::rows $limits]

# Build one corner's figures that meet every row with room
proc good {} {
    return [dict create f_low 2.2e9 f_high 2.6e9 overlap 50.0 idd 3.0e-3 gm_rp 3.0 swing 1.0 \
        stress 1.8 forward 0.1 reach 0.02 needed_reach 0.015]
}

# Run the check on one corner with one figure changed
proc checked {key value} {
    set table [dict create tt [dict replace [good] $key $value]]
    return [join [hopcoil::tank::check $table $::rows] \n]
}

puts "tank: rows read from the specification"

test tank-rows "every row the sizing holds has its bound" -body {
    list [dict get $rows band_low] [dict get $rows band_high] [dict get $rows band_overlap] [dict get $rows core_current] \
        [dict get $rows gm_rp] [dict get $rows swing] [dict get $rows stress] [dict get $rows body_forward]
} -result {2.30 2.50 20 4 2 0.6 1.95 0.3}

test tank-rows-missing "a limits file without the swing row fails" -body {
    set path [file join $folder no_swing.toml]
    set text [hopcoil::slurp $limits TEST test]
    regsub {name = "swing"} $text {name = "swung"} text
    set channel [open $path w]
    puts $channel $text
    close $channel
    hopcoil::tank::rows $path
} -returnCodes error -match glob -result {*has no min bound for row swing*}

test tank-rows-garbled "a bound that is not a number fails" -body {
    set path [file join $folder garbled.toml]
    set text [hopcoil::slurp $limits TEST test]
    regsub {min = 0.6} $text {min = 0.6x} text
    set channel [open $path w]
    puts $channel $text
    close $channel
    hopcoil::tank::rows $path
} -returnCodes error -match glob -result {*bound min is not a number*}

puts "tank: each row just inside and just past its bound"

test tank-check-good "figures inside every bound give no problem" -body {
    checked swing 1.0
} -result {}
foreach {key row inside past} {
    f_low band_low 2.2999e9 2.3001e9
    f_high band_high 2.5001e9 2.4999e9
    overlap band_overlap 20.01 19.99
    idd core_current 3.999e-3 4.001e-3
    gm_rp gm_rp 2.001 1.999
    swing swing 0.601 0.599
    stress stress 1.949 1.951
    forward body_forward 0.299 0.301
} {
    test tank-check-$row-inside "$row just inside its bound passes" -body {
        checked $key $inside
    } -result {}
    test tank-check-$row-past "$row just past its bound is named" -body {
        checked $key $past
    } -match glob -result "$row at tt: predicted *"
}
test tank-check-reach-past "a reach just short of the need is named" -body {
    checked reach 0.01499
} -match glob -result {cal_reach at tt: vtune reaches *}
test tank-check-reach-inside "a reach just over the need passes" -body {
    checked reach 0.01501
} -result {}

puts "tank: the worst corner and the least overlap in both orders"

test tank-margins-order-1 "the least swing margin is found first in the list" -body {
    set table [dict create ss_hot [dict replace [good] swing 0.65] tt [dict replace [good] swing 0.9]]
    lindex [split [hopcoil::tank::margins $table $rows] \n] 5
} -match glob -result {*swing*at ss_hot*}
test tank-margins-order-2 "the least swing margin is found last in the list" -body {
    set table [dict create tt [dict replace [good] swing 0.9] ss_hot [dict replace [good] swing 0.65]]
    lindex [split [hopcoil::tank::margins $table $rows] \n] 5
} -match glob -result {*swing*at ss_hot*}
test tank-margins-max-order "the largest current is the least margin in both orders" -body {
    set one [dict create ff_cold [dict replace [good] idd 3.9e-3] tt [dict replace [good] idd 3.0e-3]]
    set two [dict create tt [dict replace [good] idd 3.0e-3] ff_cold [dict replace [good] idd 3.9e-3]]
    list [regexp {core_current.*ff_cold} [hopcoil::tank::margins $one $rows]] \
        [regexp {core_current.*ff_cold} [hopcoil::tank::margins $two $rows]]
} -result {1 1}

test tank-overlap-hand "overlap of three bands by hand" -body {
    # Bands 2.0-2.2, 2.15-2.35 and 2.3-2.4: shares 0.05/0.2 and 0.05/0.1
    format %.4f [hopcoil::tank::overlap {{2.0 2.2} {2.15 2.35} {2.3 2.4}}]
} -result 25.0000
test tank-overlap-swapped "bands given high end first give the same overlap" -body {
    format %.4f [hopcoil::tank::overlap {{2.2 2.0} {2.35 2.15} {2.4 2.3}}]
} -result 25.0000
test tank-overlap-reversed "the lower band listed second gives the same overlap" -body {
    format %.4f [hopcoil::tank::overlap {{2.3 2.4} {2.15 2.35} {2.0 2.2}}]
} -result 25.0000
test tank-overlap-gap "a gap between bands gives a negative overlap" -body {
    format %.4f [hopcoil::tank::overlap {{2.0 2.1} {2.2 2.3}}]
} -result -100.0000
test tank-overlap-empty "a band with no tuning range fails" -body {
    hopcoil::tank::overlap {{2.0 2.0} {2.0 2.1}}
} -returnCodes error -match glob -result {*has no tuning range*}

puts "tank: the solvers and tables"

test tank-interp-outside "a point outside a table fails, not extrapolated" -body {
    hopcoil::tank::interp {1 2 3} {10 20 30} 3.5 "test value"
} -returnCodes error -match glob -result {*test value at 3.5 is outside the characterised range 1 to 3*}
test tank-interp-hand "linear interpolation by hand" -body {
    hopcoil::tank::interp {1 2 3} {10 20 40} 2.5
} -result 30.0
test tank-least "the least whole number that passes, found by doubling and bisection" -body {
    hopcoil::tank::least {{n} {expr {$n >= 37}}} 1 400 "none"
} -result 37
test tank-least-none "no passing number fails with the given reason" -body {
    hopcoil::tank::least {{n} {expr {$n >= 500}}} 1 400 "swing: none passes"
} -returnCodes error -result {tank: swing: none passes}

# Swing of a current-limited tank: (4/pi) I R with the clamp off
test tank-swing-hand "the amplitude equation at no clamp gives (4/pi) I R" -body {
    set data [dict create clamp [dict create over {0 1.2} current {0 0}]]
    set sizes [dict create clamp_nf 1]
    set drive [expr {2.0 / acos(-1) * 2e-3}]
    set r 300.0
    set a [expr {($drive - [hopcoil::tank::clamp_current $data $sizes 0.5]) * $r}]
    near [expr {2.0 * $a}] [expr {4.0 / acos(-1) * 2e-3 * 300.0}] 1e-9
} -result ok

# Tail and pair tables of one made-up corner for the fit of a pair
proc fit_data {tail} {
    dict create pair [list [dict create vs 0.3 id 1e-3] [dict create vs 1.4 id 2e-4]] \
        bias [dict create vds {0.3 1.5} tail [list [expr {$tail * 0.9}] $tail]]
}

test tank-pair-fits-inside "a pair whose fingers share the most tail current at the sweep's top fits" -body {
    hopcoil::tank::pair_fits [fit_data 1e-4] [dict create tail_nf 20 pair_nf 1]
} -result 1
test tank-pair-fits-past "a tail 1% larger overflows the sweep" -body {
    hopcoil::tank::pair_fits [fit_data 1.01e-4] [dict create tail_nf 20 pair_nf 1]
} -result 0

# Two corners whose band 0 at vtune_cal differ, in both orders
proc top_table {first second} {
    dict create tt [dict create band0_cal $first] ss_hot [dict create band0_cal $second]
}

test tank-calibration-top-first "the least band 0 is found when it comes first" -body {
    set top [hopcoil::tank::calibration_top [top_table 2.40e9 2.60e9] $rows $hopcoil::tank::defaults]
    list [dict get $top corner] [format %.4f [expr {100 * [dict get $top short]}]] [dict get $top reached]
} -result {tt 4.0000 0}
test tank-calibration-top-last "the least band 0 is found when it comes last" -body {
    set top [hopcoil::tank::calibration_top [top_table 2.60e9 2.45e9] $rows $hopcoil::tank::defaults]
    list [dict get $top corner] [format %.4f [expr {100 * [dict get $top short]}]] [dict get $top reached]
} -result {ss_hot 2.0000 0}
test tank-calibration-top-reached "band 0 at the row plus the edge margin is reached" -body {
    set want [expr {2.5e9 * (1.0 + [dict get $hopcoil::tank::defaults -edge-margin])}]
    dict get [hopcoil::tank::calibration_top [top_table $want 2.6e9] $rows $hopcoil::tank::defaults] reached
} -result 1
test tank-calibration-top-just-under "band 0 just under the row plus the edge margin is not reached" -body {
    set want [expr {2.5e9 * (1.0 + [dict get $hopcoil::tank::defaults -edge-margin])}]
    dict get [hopcoil::tank::calibration_top [top_table [expr {$want * 0.9999}] 2.6e9] $rows $hopcoil::tank::defaults] reached
} -result 0

# Inductance over the drawn path, underpass included
set t [dict get [hopcoil::stack::corner [hopcoil::stack::read]] t_um]
test tank-drawn-collinear "an underpass that continues the last segment on one line adds to Ls" -body {
    set geometry [hopcoil::geometry::spiral 5 23 196.27 198.42 7.79 1.6]
    set paper [hopcoil::greenhouse::inductance $geometry $t]
    set drawn [hopcoil::tank::drawn_inductance $geometry $t]
    expr {$drawn > $paper && $drawn < 1.2 * $paper}
} -result 1
test tank-drawn-overlap "two segments that overlap on one line fail, naming the overlap" -body {
    set segments [list [dict create axis x at 10 from 0 to 50 sign 1 length 50] [dict create axis x at 10 from 40 to 90 sign -1 length 50]]
    hopcoil::greenhouse::inductance [dict create w 5 segments $segments] $t
} -returnCodes error -match glob -result {*overlap from 40 to 50 um on one line*}

# Corners that the sign-off configuration adds to the specification's
proc config_file {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
set crossing "\[\[corner\]\]\nname = \"ss_lowrc_cold\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = -40\nres = \"low\"\ncap = \"low\""

test tank-corners-config-none "a configuration without corners adds none" -body {
    set path [config_file plain.toml "include = \"signoff/hopcoil.limits.toml\"\n\n\[library\]\ncells = \[\"x\"\]"]
    llength [hopcoil::corners::read_with $limits $path]
} -result [llength [hopcoil::corners::read $limits]]
test tank-corners-config-one "a corner of the configuration is added after the specification's" -body {
    set path [config_file one.toml "include = \"signoff/hopcoil.limits.toml\"\n\n$crossing"]
    set corners [hopcoil::corners::read_with $limits $path]
    list [llength $corners] [dict get [lindex $corners end] name] [dict get [lindex $corners end] res]
} -result [list [expr {[llength [hopcoil::corners::read $limits]] + 1}] ss_lowrc_cold low]
test tank-corners-config-twice "a corner that the specification already names fails" -body {
    set path [config_file twice.toml [string map {ss_lowrc_cold ss_hot} $crossing]]
    hopcoil::corners::read_with $limits $path
} -returnCodes error -match glob -result {*adds corner ss_hot, which*already names*}
test tank-corners-config-missing "a missing configuration fails" -body {
    hopcoil::corners::read_with $limits [file join $folder none.toml]
} -returnCodes error -match glob -result {*none.toml*}
# Hold the pair finger's terminal conductance to the kit's series resistance
#
# The kit's nfet_01v8 puts rsh = 89.1 nf/w + 443.5 ohm per square in
# series with its source and drain, over 0.14/w squares when the
# netlist gives no nrd or nrs. With its drain at +1 and its gate at -1,
# the finger then draws (gds - gm) / (1 + (gm + gmb) r + 2 gds r).
test tank-pair-side "the pair finger's side conductance at vs 0.86 V within 1% of the hand value with its series resistance" -body {
    hopcoil::characterise::configure -root [file join $root build characterise]
    set corners [hopcoil::corners::read $limits]
    set points [hopcoil::tank::pair_sweep [hopcoil::corners::find $corners tt]]
    set point [lsearch -inline -index 1 -real -exact [lmap p $points {list $p [dict get $p vs]}] 0.86]
    set point [lindex $point 0]
    set w [dict get $hopcoil::tank::design pair_finger]
    set r [expr {(89.1 / $w + 443.5) * 0.14 / $w}]
    dict with point {}
    set hand [expr {($gds - $gm) / (1.0 + ($gm + $gmb) * $r + 2.0 * $gds * $r)}]
    puts [format "tank: side of one pair finger at vs 0.86 V, tt: %.5g mS, by hand %.5g mS (gm %.5g mS, r %.4g ohm)" \
        [expr {$side * 1e3}] [expr {$hand * 1e3}] [expr {$gm * 1e3}] $r]
    near $side $hand 0.01
} -result ok

puts "tank: the command line refuses bad input"

test tank-option-garbled "a garbled margin fails" -body {
    hopcoil::tank::size -margin ten -limits $limits
} -returnCodes error -match glob -result {*option -margin must be a positive number, not 'ten'*}
test tank-option-wire-cap-garbled "a garbled wiring allowance fails" -body {
    hopcoil::tank::size -wire-cap 100fF -limits $limits
} -returnCodes error -match glob -result {*option -wire-cap must be a positive number, not '100fF'*}
test tank-option-lead-negative "a negative lead allowance fails" -body {
    hopcoil::tank::size -lead-ohm -0.5 -limits $limits
} -returnCodes error -match glob -result {*option -lead-ohm must be a positive number, not '-0.5'*}
test tank-option-unknown "an unknown option fails" -body {
    hopcoil::tank::size -gain 2
} -returnCodes error -match glob -result {*unknown option '-gain'*}
test tank-no-spiral "a size file with no spiral block fails" -body {
    set path [file join $folder no_spiral.tcl]
    set channel [open $path w]
    puts $channel "set vco(pair_w) 10\n$hopcoil::sizes::marker"
    close $channel
    hopcoil::tank::size -sizes $path -limits $limits
} -returnCodes error -match glob -result {*has no spiral block*}
test tank-cli-garbled "the command line reports a garbled gap" -body {
    lassign [hopcoil_run tank -sizes [file join $folder no_spiral.tcl] -gap wide] status output
    list [expr {$status != 0}] [string match {*-gap must be a positive number, not 'wide'*} $output]
} -result {1 1}

puts "tank: an infeasible target names its row"

test tank-infeasible-load "a 1 pF load on each tank node stops the run naming band_high" -body {
    set path [file join $folder infeasible.tcl]
    file copy -force [file join $root build sizes.tcl] $path
    lassign [hopcoil_run tank -sizes $path -load-out 1e-12] status output
    puts "tank: infeasible run exit status $status"
    list $status [regexp {row not met: band_high at \S+: predicted [0-9.]+ against min 2.5} $output]
} -result {1 1}

puts "tank: the size file that make wrote"

set built [hopcoil::sizes::read [file join $root build sizes.tcl]]
test tank-built-block "the vco block holds every size the schematic reads" -body {
    set missing {}
    foreach key {pair_w pair_l pair_nf tail_w tail_l tail_nf mirror_w mirror_l mirror_nf bias_w bias_l
        bank_cap_w bank_cap_l bank_sw_w bank_sw_l bank_sw_nf bank_bias_w bank_bias_l bank_gate_w bank_gate_l0
        bank_gate_l1 bank_gate_l2 bank_gate_l3 vb_w vb_top_l vb_bottom_l
        var_w var_l var_nf fix_cap_w fix_cap_l clamp_w clamp_l clamp_nf buf_cap_w buf_cap_l buf_fb_w buf_fb_l
        buf1_wn buf1_wp buf2_wn buf2_wp buf_l vtune_low vtune_high vtune_cal k m_ph} {
        if {![dict exists $built vco $key]} {
            lappend missing $key
        }
    }
    set missing
} -result {}
test tank-built-vtune "vtune_low keeps the varactor within its rating at the largest predicted swing" -body {
    set most 0.0
    foreach key [dict keys [dict get $built predicted] amplitude_band*] {
        set most [expr {max($most, [dict get $built predicted $key])}]
    }
    expr {1.8 + $most - [dict get $built vco vtune_low] <= 1.95}
} -result 1
test tank-built-cal "vtune_cal lies inside the vtune range" -body {
    set cal [dict get $built vco vtune_cal]
    expr {$cal > [dict get $built vco vtune_low] && $cal < [dict get $built vco vtune_high]}
} -result 1

cleanupTests
