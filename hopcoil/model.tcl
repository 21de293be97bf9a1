# Lumped spiral model

namespace eval hopcoil::model {
    namespace export evaluate
    variable mu0 [expr {4e-7 * acos(-1)}]
}

proc hopcoil::model::fail {message} {
    return -code error -errorcode {HOPCOIL MODEL} $message
}

# Evaluate the elements that do not need Ls at one frequency
#
# The geometry is in um and every result is in SI units. These are
# cheap, so constraints on them can be checked before the Greenhouse sum.
proc hopcoil::model::elements {geometry process f} {
    variable mu0
    if {![hopcoil::finite $f] || $f <= 0} {
        fail "model: frequency must be a positive number, not '$f'"
    }
    set w_um [dict get $geometry w]
    set l_um [dict get $geometry length]
    set t_um [dict get $process t_um]

    # Correct resistivity to the temperature
    set dt [expr {[dict get $process temp] - [dict get $process tref]}]
    set rho [expr {[dict get $process rho_ohm_m] * (1.0 + [dict get $process tc1] * $dt + [dict get $process tc2] * $dt * $dt)}]

    # Find the skin depth and effective thickness
    set t [expr {$t_um * 1e-6}]
    set w [expr {$w_um * 1e-6}]
    set l [expr {$l_um * 1e-6}]
    set delta [expr {sqrt($rho / (acos(-1) * $mu0 * $f))}]
    set t_eff [expr {$delta * (1.0 - exp(-$t / $delta))}]
    set rs [expr {$rho * $l / ($w * $t_eff)}]
    set rdc [expr {$rho * $l / ($w * $t)}]

    # Find the capacitances and substrate loss
    set area_um2 [expr {$l_um * $w_um}]
    set cs [expr {[dict get $geometry crossings] * $w_um * $w_um * [dict get $process cs_f_per_um2]}]
    set cox [expr {0.5 * $area_um2 * [dict get $process cox_f_per_um2]}]
    set csi [expr {0.5 * $area_um2 * [dict get $process csub_f_per_um2]}]
    set rsi [expr {2.0 / ($area_um2 * [dict get $process gsub_s_per_um2])}]

    # Fold the substrate branch into Rp and Cp
    set omega [expr {2.0 * acos(-1) * $f}]
    set w2 [expr {$omega * $omega}]
    set rp [expr {1.0 / ($w2 * $cox * $cox * $rsi) + $rsi * pow($cox + $csi, 2) / ($cox * $cox)}]
    set cp [expr {$cox * (1.0 + $w2 * ($cox + $csi) * $csi * $rsi * $rsi) / (1.0 + $w2 * pow($cox + $csi, 2) * $rsi * $rsi)}]

    return [dict create f $f rs $rs rdc $rdc delta $delta t_eff $t_eff \
        cs $cs cox $cox csi $csi rsi $rsi rp $rp cp $cp]
}

# Add Ls, the grounded-port Q and R_tank to the elements
proc hopcoil::model::quality {elements ls} {
    dict with elements {}
    set omega [expr {2.0 * acos(-1) * $f}]
    set w2 [expr {$omega * $omega}]

    # Take Q of the grounded port with both corrections of the transcription
    set ratio [expr {$omega * $ls / $rs}]
    set ctotal [expr {$cs + $cp}]
    set q [expr {$ratio * $rp / ($rp + ($ratio * $ratio + 1.0) * $rs) \
        * (1.0 - $rs * $rs * $ctotal / $ls - $w2 * $ls * $ctotal)}]

    dict set elements ls $ls
    dict set elements q $q
    dict set elements r_tank [expr {$q * $omega * $ls}]
    return $elements
}

# Evaluate every element and the grounded-port Q at one frequency
#
# Ls can be passed in to skip the Greenhouse sum when only the
# frequency changes.
proc hopcoil::model::evaluate {geometry process f {ls ""}} {
    set elements [elements $geometry $process $f]
    if {$ls eq ""} {
        set ls [hopcoil::greenhouse::inductance $geometry [dict get $process t_um]]
    }
    return [quality $elements $ls]
}
