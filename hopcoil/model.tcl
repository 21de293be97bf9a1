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
    if {$rho <= 0} {
        fail "model: the kit's temperature fit of the metal gives a resistivity of $rho ohm m at [dict get $process temp] C, so the model does not hold there"
    }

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
    set rectangles {}
    if {[dict exists $process fringe_f_per_um]} {
        set rectangles [hopcoil::geometry::rectangles $geometry]
    }
    set cox [oxide $area_um2 $rectangles $process]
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

# Find Cox from the area and, where the process has one, the edge fringe
#
# The area is in um^2 and the rectangles are the drawn trace in um. A
# process without a fringe, such as the paper's, keeps 1/2 l w C_ox.
proc hopcoil::model::oxide {area_um2 rectangles process} {
    set area_f [expr {$area_um2 * [dict get $process cox_f_per_um2]}]
    if {![dict exists $process fringe_f_per_um]} {
        return [expr {0.5 * $area_f}]
    }
    set edges [hopcoil::geometry::edges $rectangles]
    set fringe [expr {[dict get $process fringe_f_per_um] * [fringe_length $edges $process]}]
    return [expr {0.5 * ($area_f + $fringe)}]
}

# Weigh the edges of a trace by the fringe that each keeps, in um
#
# A free edge keeps its whole fringe. An edge that faces metal at a gap
# d below the halo keeps 0.6366 atan(m d) of it, with Magic's own
# rounding of 2/pi, and an edge at the halo or beyond keeps all of it.
proc hopcoil::model::fringe_length {edges process} {
    foreach name {shield_per_um halo_um} {
        if {![dict exists $process $name] || ![hopcoil::finite [dict get $process $name]]} {
            fail "model: the process has a fringe but no number for $name"
        }
    }
    set shield [dict get $process shield_per_um]
    set halo [dict get $process halo_um]
    set length [dict get $edges free]
    dict for {gap facing} [dict get $edges facing] {
        if {$gap < $halo} {
            set length [expr {$length + $facing * 0.6366 * atan($shield * $gap)}]
        } else {
            set length [expr {$length + $facing}]
        }
    }
    return $length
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

# Find the self-resonant frequency at which the model's Q falls to zero
#
# Cp is taken at the frequency of the model, so the figure is near
# rather than exact where the substrate branch moves with frequency.
proc hopcoil::model::self_resonance {model} {
    dict with model {}
    set ctotal [expr {$cs + $cp}]
    set headroom [expr {1.0 - $rs * $rs * $ctotal / $ls}]
    if {$headroom <= 0} {
        return 0.0
    }
    return [expr {sqrt($headroom / ($ls * $ctotal)) / (2.0 * acos(-1))}]
}
