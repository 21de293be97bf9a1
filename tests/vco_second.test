# Second calculations of the VCO's bench figures at tt

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vco.tcl]

set folder [scratch vco_second]
set sizes_path [file join $root build sizes.tcl]
set sizes [hopcoil::sizes::read $sizes_path]
set corners [hopcoil::corners::read [file join $root signoff hopcoil.limits.toml]]
set tt [hopcoil::corners::find $corners tt]
hopcoil::characterise::configure -root [file join $root build characterise]

# Run one bench at tt with the environment that signoff gives it
proc run_bench {script} {
    set dir [file join $::folder [file rootname $script]]
    set begun [clock milliseconds]
    set status [catch {exec env {*}[bench_environment $dir] tclsh [file join $::root benches $script] 2>@1} output]
    puts "vco_second: $script at tt took [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s, exit status $status"
    if {$status} {
        puts $output
    }
    return $output
}

# Read one printed figure or fail naming it
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in the bench output"
    }
    return $value
}

puts "vco_second: running the startup and tune benches at tt"
set startup [run_bench startup.tcl]
set tune [run_bench tune.tcl]

# Hold the sizing's gm R_tank against the startup bench
test second-gm-rp "predicted gm_rp at tt within 30% of the startup bench" -body {
    set got [figure $startup gm_rp]
    set want [dict get $sizes predicted gm_rp_tt]
    puts "vco_second: gm_rp predicted $want, startup bench $got"
    near $got $want 0.30
} -result ok

# Hand frequency of band 15 at the top of vtune from the characterised capacitances
test second-band-frequency "f of band 15 at vtune_high within 10% of 1/(2 pi sqrt(L C))" -body {
    set vco [dict get $sizes vco]
    set vdd 1.8
    set f 2.2e9
    set omega [expr {2.0 * acos(-1) * $f}]

    # Take the spiral's Cs and Cp at the hot end
    set geometry [hopcoil::geometry::spiral {*}[lmap key {N Z L1 L2 w s} {dict get $sizes spiral $key}]]
    set process [hopcoil::stack::corner [hopcoil::stack::read]]
    set model [hopcoil::model::evaluate $geometry $process $f]
    set c [expr {[dict get $model cs] + [dict get $model cp]}]

    # Add the pin load, the fixed pair of MIMs and every bank unit switched on
    set stack [hopcoil::stack::read]
    set mim [dict get $stack mim nom]
    set unit [expr {[dict get $mim ca_f_per_um2] * pow([dict get $vco bank_cap_w] + [dict get $mim dw_um], 2)}]
    set fixed [expr {[dict get $mim ca_f_per_um2] * pow([dict get $vco fix_cap_w] + [dict get $mim dw_um], 2)}]
    set c [expr {$c + 50e-15 + 4.0 * $fixed + 15.0 * $unit}]

    # Add the pair at the tail current of its operating point
    set finger [expr {[dict get $vco pair_w] / [dict get $vco pair_nf]}]
    set id [expr {[dict get $sizes predicted tail_ma_tt] * 1e-3 / 2.0 / [dict get $vco pair_nf]}]
    set point [hopcoil::characterise::mos_at_current tt nfet_01v8 $finger [dict get $vco pair_l] diode -0.9 $id]
    set c [expr {$c + [dict get $vco pair_nf] * ([dict get $point cgg] + 3.0 * [dict get $point cgd] + [dict get $point cdb])}]

    # Add the varactor at the top of vtune, small-signal
    set varactor [lindex [hopcoil::characterise::varactor tt [dict get $vco var_w] [dict get $vco var_l] [dict get $vco var_nf] \
        $vdd [list [dict get $vco vtune_high]] $f] 0]
    set c [expr {$c + [dict get $varactor c_par]}]

    set l [expr {[dict get $model ls] - [dict get $vco m_ph] * 1e-12}]
    set hand [expr {1.0 / (2.0 * acos(-1) * sqrt($l * $c)) * 1e-9}]
    set got [figure $tune f_ghz_band15_high]
    puts [format "vco_second: band 15 at vtune_high: tune bench %.4f GHz, by hand %.4f GHz from C = %.1f fF" $got $hand [expr {$c * 1e15}]]
    near $got $hand 0.10
} -result ok

# Hold the predicted swing to the current-limited formula where the clamp is off
test second-swing "predicted swing at ss_hot, band 15, within 5% of (4/pi) I_tail R_tank" -body {
    set predicted [expr {2.0 * [dict get $sizes predicted amplitude_band15_ss_hot]}]
    set hand [expr {4.0 / acos(-1) * [dict get $sizes predicted tail_ma_ss_hot] * 1e-3 * [dict get $sizes predicted r_large_band15_ss_hot]}]
    puts [format "vco_second: swing at ss_hot, band 15, predicted %.3f V, (4/pi) I R = %.3f V" $predicted $hand]
    near $predicted $hand 0.05
} -result ok

# Hold the predicted least swing at tt to the tune bench
test second-swing-bench "predicted least swing at tt within 20% of the tune bench" -body {
    set got [figure $tune swing_min_vpk]
    set want [dict get $sizes predicted swing_tt]
    puts "vco_second: least swing at tt, predicted $want V, tune bench $got V"
    near $got $want 0.20
} -result ok

# Hold the supply current to the mirror ratio and the bias current
test second-idd "idd_ma of the tune bench within 10% of the mirror's hand current" -body {
    set vco [dict get $sizes vco]
    set bias [hopcoil::tank::bias $tt $vco]
    set iref [dict get $bias iref]
    set ratio [expr {double([dict get $vco tail_nf]) / [dict get $vco mirror_nf]}]
    set top [dict get [hopcoil::characterise::resistor tt res_xhigh_po [dict get $vco vb_w] [dict get $vco vb_top_l]] r]
    set bottom [dict get [hopcoil::characterise::resistor tt res_xhigh_po [dict get $vco vb_w] [dict get $vco vb_bottom_l]] r]
    set hand [expr {($ratio * $iref + $iref + 1.8 / ($top + $bottom)) * 1e3}]
    set got [figure $tune idd_ma]
    puts [format "vco_second: idd %.3f mA from the tune bench, %.3f mA by hand (ratio %g, Iref %.1f uA)" $got $hand $ratio [expr {$iref * 1e6}]]
    near $got $hand 0.10
} -result ok

# Hold the varactor's largest gate voltage to vdd + A - vtune_low
#
# The tune bench logs the largest VGS of every device in the order it
# lists them, and A is half the largest differential swing at vtune_low.
test second-stress "varactor VGS within 0.1 V of vdd + A - vtune_low with A from the same run" -body {
    set vco [dict get $sizes vco]
    set most 0.0
    foreach band {00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15} {
        set most [expr {max($most, [figure $tune swing_vpk_band${band}_low] / 2.0)}]
    }
    set hand [expr {1.8 + $most - [dict get $vco vtune_low]}]
    if {![regexp -line {checking \d+ MOS devices for stress: (.*)$} $tune -> list]} {
        error "no device list in the tune bench output"
    }
    set index [lsearch -exact [split [string map {{, } ,} $list] ,] xdut.xm5]
    set log [hopcoil::slurp [file join $folder tune tune.log] TEST test]
    if {$index < 0 || ![regexp -line "^s${index}_gs = (\\S+)" $log -> got]} {
        error "no VGS of xdut.xm5 in the tune log"
    }
    set largest [figure $tune stress_max_v]
    puts [format "vco_second: varactor VGS %.3f V from the tune bench, vdd + A - vtune_low = %.3f V, stress_max_v %.3f V" $got $hand $largest]
    list [expr {abs($got - $hand) <= 0.1 ? "ok" : "off by [expr {$got - $hand}] V"}] [expr {$largest >= $got}]
} -result {ok 1}

# Read the forward figure from stress lines as the tune bench does
proc forward_of {output devices} {
    set picked [vcobench::stress_pick $devices [vcobench::figures $output [vcobench::stress_names $devices]]]
    lassign [dict get $picked forward] value device
    return [list [format %.4f $value] $device]
}

# Run kit nfets inside a stand-in hopcoil_vco whose pins sources hold
#
# Each element line goes into the stand-in cell and each pin voltage
# into a source. The deck goes through the tune bench's device list,
# stress lines, deck writer, reader and picker, with a transient whose
# window opens at 5 ns as the tune bench's does.
proc forward_run {name elements voltages} {
    set dir [file join $::folder forward_$name]
    bench_environment $dir
    set cells [file join $dir cells.spice]
    set channel [open $cells w]
    puts $channel ".subckt hopcoil_vco [join $vcobench::pins]"
    puts $channel [join $elements \n]
    puts $channel "Rclk clk vss 1k\n.ends hopcoil_vco"
    close $channel
    set devices [vcobench::devices [hopcoil::slurp $cells CASE test]]
    set sources [lmap {pin volts} $voltages {string cat "V$pin $pin 0 dc $volts"}]
    set settings [dict create header [file join $dir header.spice] vdd 1.8]
    set deck [file join $dir forward.spice]
    vcobench::deck $deck "forward junction case $name" $settings $cells $sources \
        [list "tran 10p 10n" {*}[vcobench::stress_control $devices 5e-9]]
    set ::env(SPICE_USERINIT_DIR) $dir
    try {
        set output [vcobench::ngspice $deck [file join $dir forward.log]]
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
    }
    set result [forward_of $output $devices]
    puts "vco_second: forward case $name gives [join $result { on }]"
    return $result
}

# Hold the pins so that one junction is forward by 0.4 V
#
# The body sits on band0 at 0.1 V and the gate on vtune at 0.2 V, so a
# body or gate read as a drain, or a sign turned, gives another figure.
set pins {vtune 0.2 band0 0.1 band1 0 band2 0 band3 0 outp -0.3 outn 0.3}
set nfet "sky130_fd_pr__nfet_01v8 w=1 l=0.15"

puts "vco_second: forward junctions of kit nfets held by sources"

test second-forward-drain "a drain junction held 0.4 V forward gives forward_max_v 0.4 V within 1 mV" -body {
    lassign [forward_run drain [list "XM1 outp vtune outn band\[0\] $nfet"] $pins] value device
    list [near $value 0.4 0.0025] $device
} -result {ok xdut.xm1}

test second-forward-source "a source junction held 0.4 V forward gives 0.4 V within 1 mV" -body {
    lassign [forward_run source [list "XM1 outn vtune outp band\[0\] $nfet"] $pins] value device
    list [near $value 0.4 0.0025] $device
} -result {ok xdut.xm1}

test second-forward-reverse "both junctions reverse by 0.2 V and more give no forward bias, -0.2 V" -body {
    forward_run reverse [list "XM1 outp vtune outn band\[0\] $nfet"] [dict replace $pins outp 0.5]
} -result {-0.2000 xdut.xm1}

test second-forward-largest "the larger of 0.4 V and 0.25 V forward wins in either order" -body {
    set pair [list "XM1 outp vtune vdd band\[0\] $nfet" "XM2 outn vtune vdd band\[0\] $nfet"]
    set held [dict replace $pins outn -0.15]
    list [forward_run first $pair $held] [forward_run last [lreverse $pair] $held]
} -result {{0.4000 xdut.xm1} {0.4000 xdut.xm1}}

test second-forward-missing "a forward figure that ngspice did not print fails" -body {
    forward_of "s0_ds = 1\ns0_gs = 1\ns0_gd = 1\ns0_bs = 1\n" [list [dict create name xdut.xm1 type n]]
} -returnCodes error -match glob -result "*printed no line 's0_fw = number'*"

test second-forward-garbled "a garbled forward figure fails" -body {
    forward_of "s0_ds = 1\ns0_gs = 1\ns0_gd = 1\ns0_bs = 1\ns0_fw = 0.4V\n" [list [dict create name xdut.xm1 type n]]
} -returnCodes error -match glob -result "*not a finite number*"

cleanupTests
