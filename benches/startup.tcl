# VCO startup bench

source [file join [file dirname [file normalize [info script]]] vco.tcl]

# Measure one band's margin
#
# A differential AC current of 1 A into the tank gives Y_diff. The
# pair's own differential admittance is -(gm_p + gm_n)/4 plus its output
# conductance and capacitance, which stay in the tank, so G_tank =
# Re(Y_diff) + (gm_p + gm_n)/4 at the zero of Im(Y_diff). One side sees
# half the differential resistance, R_single = 1/(2 G_tank), and the
# margin is the smaller side's gm times R_single.
proc startup_band {settings sizes cells pair band} {
    set folder [dict get $settings folder]
    set vdd [dict get $settings vdd]
    set fmin [dict get $sizes vco f_min_hz]
    set fmax [dict get $sizes vco f_max_hz]
    set points [expr {int(round(($fmax - $fmin) / 1e6)) + 1}]

    # Hold the band code and vtune at the calibration voltage
    set sources [list "Vvtune vtune 0 dc [dict get $sizes vco vtune_cal]"]
    for {set k 0} {$k < 4} {incr k} {
        lappend sources "Vband$k band$k 0 dc [expr {($band >> $k) & 1 ? $vdd : 0}]"
    }
    lappend sources "Idiff outn outp dc 0 ac 1"

    # Sum gm over each side's devices, then sweep the tank
    set table [file join $folder startup_band$band.ac.txt]
    set control [list op]
    foreach side {p n} {
        lappend control "let gm_$side = [vcobench::gm_sum [dict get $pair $side]]"
    }
    lappend control "print gm_p gm_n" "ac lin $points $fmin $fmax" \
        "let y = 1 / (v(outp) - v(outn))" "let y_re = real(y)" "let y_im = imag(y)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata $table y_re y_im"
    set deck [file join $folder startup_band$band.spice]
    vcobench::deck $deck "VCO startup bench, band $band" $settings $cells $sources $control
    set output [vcobench::ngspice $deck [file join $folder startup_band$band.log]]
    set gm [vcobench::figures $output {gm_p gm_n}]
    lassign [vcobench::table $table {y_re y_im}] freqs reals imags
    lassign [vcobench::resonance $freqs $reals $imags] f re_y

    # Add the pair's share back to find the tank
    set gm_p [dict get $gm gm_p]
    set gm_n [dict get $gm gm_n]
    set g_tank [expr {$re_y + ($gm_p + $gm_n) / 4.0}]
    if {$g_tank <= 0.0} {
        vcobench::fail [format "band %d: the tank conductance %.4g S is not positive at %.4g GHz" $band $g_tank [expr {$f / 1e9}]]
    }
    set r_single [expr {1.0 / (2.0 * $g_tank)}]
    set gm_side [expr {min($gm_p, $gm_n)}]
    return [dict create f $f gm_p $gm_p gm_n $gm_n re_y $re_y r_single $r_single gm_rp [expr {$gm_side * $r_single}]]
}

if {[catch {
    set prepared [vcobench::prepare startup]
    dict with prepared {}

    # Find the pair devices of each side
    foreach side {p n} {
        dict set pair $side [vcobench::pair_side $devices $side]
        vcobench::say "gm of side $side summed over [llength [dict get $pair $side]] devices: [join [lmap device [dict get $pair $side] {dict get $device gm}] {, }]"
    }

    # Run the lowest and the highest band
    foreach band {0 15} {
        vcobench::say "running band $band with vtune at [dict get $sizes vco vtune_cal] V"
        set result($band) [startup_band $settings $sizes [dict get $swap path] $pair $band]
    }
} message]} {
    vcobench::stop startup $message
}

# Print the figures
set least [expr {min([dict get $result(0) gm_rp], [dict get $result(15) gm_rp])}]
puts [format "gm_rp = %.6g" $least]
foreach band {0 15} {
    puts [format "gm_rp_band%d = %.6g" $band [dict get $result($band) gm_rp]]
    puts [format "gm_ms_band%d = %.6g" $band [expr {min([dict get $result($band) gm_p], [dict get $result($band) gm_n]) * 1e3}]]
    puts [format "gm_p_ms_band%d = %.6g" $band [expr {[dict get $result($band) gm_p] * 1e3}]]
    puts [format "gm_n_ms_band%d = %.6g" $band [expr {[dict get $result($band) gm_n] * 1e3}]]
    puts [format "r_tank_ohm_band%d = %.6g" $band [dict get $result($band) r_single]]
    puts [format "f_osc_ghz_band%d = %.6g" $band [expr {[dict get $result($band) f] / 1e9}]]
}
