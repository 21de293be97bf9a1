# Tank and VCO sizing

namespace eval hopcoil::tank {
    namespace export size predict rows
    variable pi [expr {acos(-1)}]
    # Hold the device voltages 0.12 V under their rating, because the
    # predicted peak gate to source voltage of the pair ran 0.08 V under the
    # tune bench's at ff_cold, where the clamp flattens the top of the swing
    variable defaults [dict create \
        -sizes build/sizes.tcl -limits signoff/hopcoil.limits.toml -config signoff/hopcoil.toml -root build/characterise \
        -gap 50 -load-out 50e-15 -load-clk 20e-15 -edges 150 \
        -margin 0.1 -edge-margin 0.01 -volt-margin 0.12 -iref 100e-6 -passes 8 \
        -wire-cap 110e-15 -lead-ohm 1.0]
    # Hold these choices fixed; the sizing picks the rest
    variable design [dict create \
        pair_l 0.15 pair_finger 3 \
        tail_l 0.5 tail_finger 5 mirror_l 0.5 mirror_finger 5 mirror_nf 1 \
        bias_w 1.41 \
        bank_sw_l 0.15 bank_sw_nf 1 bank_bias_w 0.35 bank_bias_ohm 10e3 \
        vb_w 0.35 vb_target 0.825 divider_current 40e-6 \
        bank_gate_w 0.35 gate_tau 0.7e-9 \
        var_l 0.5 var_finger 5 \
        clamp_model nfet_01v8_lvt clamp_l 0.15 clamp_finger 5 \
        switch_q 8 cap_grid 0.01 min_cap_side 1.0 max_fix_side 15.0 max_unit_side 5.0 \
        buf_cap_w 4 buf_cap_l 4 buf_fb_w 0.35 buf_fb_l 20 \
        buf1_wn 1 buf1_wp 2 buf2_wn 2 buf2_wp 4 buf_l 0.15]
    # Name the rows that the sizing holds, with the bound it reads of each
    variable held {band_low max band_high min band_overlap min core_current max
        gm_rp min swing min stress max body_forward max}
    variable bands 16
}

proc hopcoil::tank::fail {message} {
    return -code error -errorcode {HOPCOIL TANK} "tank: $message"
}

# Read the bounds of the specification rows from the limits file
proc hopcoil::tank::rows {path} {
    variable held
    set text [hopcoil::slurp $path TANK tank]
    set rows {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[\[?[\w.-]+\]\]?} $line]} {
            set inside [expr {$line eq {[[spec]]}}]
            if {$inside} {
                lappend rows {}
            }
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            fail "garbled line $number of $path: $line"
        }
        if {$key eq "name"} {
            if {![regexp {^"(\w+)"$} $value -> value]} {
                fail "garbled row name on line $number of $path: $line"
            }
        } elseif {$key in {min max}} {
            if {![hopcoil::finite $value]} {
                fail "bound $key is not a number on line $number of $path: $line"
            }
        } else {
            continue
        }
        lset rows end [dict replace [lindex $rows end] $key $value]
    }
    set bounds {}
    foreach row $rows {
        if {[dict exists $row name]} {
            dict set bounds [dict get $row name] $row
        }
    }
    foreach {name side} $held {
        if {![dict exists $bounds $name $side]} {
            fail "$path has no $side bound for row $name"
        }
        dict set result $name [dict get $bounds $name $side]
    }
    return $result
}

# Complex arithmetic on {re im} pairs
proc hopcoil::tank::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc hopcoil::tank::cinv {a} {
    lassign $a re im
    set d [expr {$re * $re + $im * $im}]
    if {$d == 0} {
        fail "division by a zero impedance"
    }
    return [list [expr {$re / $d}] [expr {-$im / $d}]]
}

# Admittance of a capacitor in series with an impedance given as an admittance
proc hopcoil::tank::series {a b} {
    return [cinv [cadd [cinv $a] [cinv $b]]]
}

# Interpolate a table of x and y lists linearly, refusing points far outside
proc hopcoil::tank::interp {xs ys x {what value}} {
    set n [llength $xs]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set slack [expr {1e-6 * abs($last - $first)}]
    if {$x < $first - $slack || $x > $last + $slack} {
        fail [format "%s at %.6g is outside the characterised range %.6g to %.6g" $what $x $first $last]
    }
    for {set i 1} {$i < $n - 1 && [lindex $xs $i] < $x} {incr i} {}
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# List numbers from a to b in steps, rounded to the step
proc hopcoil::tank::steps {a b step} {
    set values {}
    set count [expr {int(round(($b - $a) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.4g [expr {$a + $i * $step}]]
    }
    return $values
}

# Run one own deck at a corner through the characterisation cache
#
# The key holds a checksum of the deck, so that a changed deck is rerun.
proc hopcoil::tank::run {kind corner key names lines} {
    set deck [join $lines \n]
    lappend key deck [format %08x [zlib crc32 $deck]]
    return [hopcoil::characterise::cached $kind $corner $key $names $deck \
        [hopcoil::characterise::options tank {}]]
}

# Bias branch and tail finger at one corner
#
# The reference resistor feeds the diode-connected mirror, and one tail
# finger at the mirror's gate voltage is swept over its drain voltage.
proc hopcoil::tank::bias {corner sizes} {
    variable design
    set vdd [dict get $corner vdd]
    set vds_list [steps 0.3 1.5 0.05]
    set lines [list \
        "Xr vdd nb 0 sky130_fd_pr__res_high_po w=[dict get $sizes bias_w] l=[dict get $sizes bias_l]" \
        "Xm nb nb 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $design mirror_finger] l=[dict get $design mirror_l] nf=1 [hopcoil::characterise::diffusion [dict get $design mirror_finger]]" \
        "Xt td nb 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $design tail_finger] l=[dict get $design tail_l] nf=1 [hopcoil::characterise::diffusion [dict get $design tail_finger] 1]" \
        "vdd vdd 0 dc $vdd" "vtd td 0 dc 1" \
        .control "set num_threads=1" "set numdgt=12" op \
        "let iref = -i(vdd)" "let vgs = v(nb)" "print iref vgs"]
    set names {iref vgs}
    set i 0
    foreach vds $vds_list {
        lappend lines "alter vtd dc = $vds" op "let tail_$i = -i(vtd)" "print tail_$i"
        lappend names tail_$i
        incr i
    }
    lappend lines .endc .end
    set values [run bias $corner [list bias_w [dict get $sizes bias_w] bias_l [dict get $sizes bias_l] \
        mirror [dict get $design mirror_finger] tail [dict get $design tail_finger]] $names $lines]
    set tail [lmap i [steps 0 [expr {[llength $vds_list] - 1}] 1] {dict get $values tail_$i}]
    return [dict create iref [dict get $values iref] vgs [dict get $values vgs] vds $vds_list tail $tail]
}

# One pair finger as the extraction writes it
#
# Magic writes no nrd or nrs for a finger, so the kit's default of
# 0.14/w squares sets its series source and drain resistance, half of
# the 0.29/w that xschem writes. signoff holds the rows on the extraction.
proc hopcoil::tank::pair_finger {} {
    variable design
    set w [dict get $design pair_finger]
    set diffusion [lsearch -all -inline -not -glob [hopcoil::characterise::diffusion $w 1] nr*]
    return "sky130_fd_pr__nfet_01v8 w=$w l=[dict get $design pair_l] nf=1 [join $diffusion]"
}

# One pair finger with gate and drain on vdd, swept over its source voltage
#
# BSIM4 reports gm and gds at the channel's own nodes, inside the kit's
# series source and drain resistance, so each point also takes the
# finger's terminal current at 2.4 GHz with its drain at +1 and its gate
# at -1, as one side of the pair sees them. Its real part, side, is the
# terminal output conductance less the terminal transconductance.
proc hopcoil::tank::pair_sweep {corner} {
    set vdd [dict get $corner vdd]
    set vs_list [steps 0.3 1.4 0.02]
    set lines [list "Xm d g s 0 [pair_finger]" \
        "vd d 0 dc $vdd ac 1" "vg g 0 dc $vdd ac 1 180" "vs s 0 dc 0" \
        .control "set num_threads=1" "set numdgt=12"]
    set names {}
    set i 0
    foreach vs $vs_list {
        lappend lines "alter vs dc = $vs" op {*}[hopcoil::characterise::print_point nfet_01v8 $i] \
            "ac lin 1 2.4e9 2.4e9" "let side_$i = real(-i(vd))" "print side_$i" "destroy all"
        lappend names {*}[hopcoil::characterise::point_names $i] side_$i
        incr i
    }
    lappend lines .endc .end
    set values [run pair $corner [list finger [pair_finger]] $names $lines]
    set points {}
    set i 0
    foreach vs $vs_list {
        set point [hopcoil::characterise::point $values $i [expr {$vdd - $vs}]]
        lappend points [dict replace $point vs $vs side [dict get $values side_$i]]
        incr i
    }
    return $points
}

# Source voltage of a pair finger that carries a current at a swing
#
# At the peak of the swing one device holds the whole tail current with
# its gate at vdd + A and its drain at vdd - A, in triode, so the common
# source falls below its balanced level. Each row sweeps the source.
proc hopcoil::tank::pair_peak {corner} {
    set vdd [dict get $corner vdd]
    set amplitudes [steps 0.2 1.2 0.1]
    set sources [steps 0.1 1.5 0.02]
    set lines [list \
        "Xm d g s 0 [pair_finger]" \
        "vg g 0 dc $vdd" "vd d 0 dc $vdd" "vs s 0 dc 0" \
        .control "set num_threads=1" "set numdgt=12" "let peak = 0"]
    set names {}
    set i 0
    foreach a $amplitudes {
        lappend lines "alter vg dc = [expr {$vdd + $a}]" "alter vd dc = [expr {$vdd - $a}]"
        set j 0
        foreach v $sources {
            lappend lines "alter vs dc = $v" op "let peak_${i}_$j = i(vs)" "print peak_${i}_$j"
            lappend names peak_${i}_$j
            incr j
        }
        incr i
    }
    lappend lines .endc .end
    set values [run peak $corner [list finger [pair_finger]] $names $lines]
    set table {}
    for {set i 0} {$i < [llength $amplitudes]} {incr i} {
        lappend table [lmap j [steps 0 [expr {[llength $sources] - 1}] 1] {dict get $values peak_${i}_$j}]
    }
    return [dict create amplitudes $amplitudes sources $sources current $table]
}

# Lowest common source voltage over the swing, at amplitude a
proc hopcoil::tank::source_low {data sizes a tail} {
    set peak [dict get $data peak]
    set id [expr {$tail / [dict get $sizes pair_nf]}]
    set amplitudes [dict get $peak amplitudes]
    set a [expr {min(max($a, [lindex $amplitudes 0]), [lindex $amplitudes end])}]
    set lows {}
    foreach row [dict get $peak current] {
        # Current falls as the source rises; reverse both for the table
        set rising [lreverse $row]
        set bounded [expr {min(max($id, [lindex $rising 0]), [lindex $rising end])}]
        lappend lows [interp $rising [lreverse [dict get $peak sources]] $bounded "pair finger current at the peak"]
    }
    return [interp $amplitudes $lows $a "pair swing"]
}

# Current of one clamp finger from a tank node down to vdd
proc hopcoil::tank::clamp_sweep {corner} {
    variable design
    set vdd [dict get $corner vdd]
    set over [steps 0 1.2 0.02]
    set lines [list \
        "Xm p p top 0 sky130_fd_pr__[dict get $design clamp_model] w=[dict get $design clamp_finger] l=[dict get $design clamp_l] nf=1 [hopcoil::characterise::diffusion [dict get $design clamp_finger] 1]" \
        "vtop top 0 dc $vdd" "vp p 0 dc $vdd" \
        .control "set num_threads=1" "set numdgt=12"]
    set names {}
    set i 0
    foreach v $over {
        lappend lines "alter vp dc = [expr {$vdd + $v}]" op "let clamp_$i = -i(vp)" "print clamp_$i"
        lappend names clamp_$i
        incr i
    }
    lappend lines "alter vp dc = $vdd" op {*}[hopcoil::characterise::print_point [dict get $design clamp_model] z] .endc .end
    lappend names {*}[hopcoil::characterise::point_names z]
    set values [run clamp $corner [list finger [dict get $design clamp_finger] l [dict get $design clamp_l]] $names $lines]
    set current [lmap i [steps 0 [expr {[llength $over] - 1}] 1] {dict get $values clamp_$i}]
    set point [hopcoil::characterise::point $values z 0]
    set c [expr {[dict get $point cgg] - [dict get $point cgd] + [dict get $point cdb]}]
    return [dict create over $over current $current c $c]
}

# Measure every device that the prediction needs at one corner
proc hopcoil::tank::measure {corner sizes stack geometry ls m options} {
    variable design
    set vdd [dict get $corner vdd]
    set data [dict create corner $corner vdd $vdd ls $ls m $m geometry $geometry]

    # Evaluate the spiral's process at this corner
    dict set data process [hopcoil::stack::corner $stack -res [dict get $corner res] \
        -cap [dict get $corner cap] -temp [dict get $corner temp]]
    dict set data mim [dict get $stack mim [dict get $corner cap]]

    # Scale the lead allowance, given at the nominal sheet and 27 C, to the corner
    set wire [hopcoil::netlist::wire_factor $stack [dict get $corner res] [dict get $corner temp]]
    dict set data lead [expr {[dict get $options -lead-ohm] * [dict get $wire factor]}]
    dict set data spiral [spiral_table $data]

    # Characterise bias, pair and clamp
    set char [list -root [dict get $options -root]]
    dict set data bias [bias $corner $sizes]
    dict set data pair [pair_sweep $corner]
    dict set data peak [pair_peak $corner]
    dict set data clamp [clamp_sweep $corner]

    # Characterise the switch per um of width, its source and drain held at vb
    set vb [dict get $design vb_target]
    set l [dict get $design bank_sw_l]
    set off [lindex [hopcoil::characterise::mos $corner nfet_01v8 10 $l 0.001 -$vb [list -$vb] {*}$char] 0]
    set on [lindex [hopcoil::characterise::mos $corner nfet_01v8 10 $l 0.001 -$vb [list [expr {$vdd - $vb}]] {*}$char] 0]
    dict set data switch [dict create c_off [expr {[dict get $off cdd] / 10.0}] r_on [expr {10.0 / [dict get $on gds]}] \
        c_gate [expr {[dict get $on cgg] / 10.0}]]

    # Characterise one varactor finger over gate and tuning voltages
    set vgates [steps 0.7 2.9 0.1]
    set vtunes [steps 0.4 1.8 0.05]
    set grid [hopcoil::characterise::varactor_grid $corner [dict get $design var_finger] [dict get $design var_l] 1 \
        $vgates $vtunes 2.4e9 {*}$char]
    set table {}
    foreach entry $grid {
        dict lappend table c,[dict get $entry vtune] [dict get $entry c_par]
        dict lappend table g,[dict get $entry vtune] [dict get $entry g_par]
    }
    dict set data varactor [dict create vgates $vgates vtunes $vtunes table $table]

    # Characterise resistors and the clock buffer's input
    foreach {name model w l} [list rb res_xhigh_po [dict get $design bank_bias_w] [dict get $sizes bank_bias_l] \
        vb_top res_xhigh_po [dict get $design vb_w] [dict get $sizes vb_top_l] \
        vb_bottom res_xhigh_po [dict get $design vb_w] [dict get $sizes vb_bottom_l]] {
        dict set data $name [dict get [hopcoil::characterise::resistor $corner $model $w $l {*}$char] r]
    }
    dict set data buffer [hopcoil::characterise::admittance $corner [buffer_netlist $sizes [dict get $options -load-clk]] p $vdd 2.4e9 {*}$char]
    return $data
}

# Netlist of the clock buffer from a tank node p, for its input admittance
proc hopcoil::tank::buffer_netlist {sizes load} {
    return [join [list \
        "Xc p bin sky130_fd_pr__cap_mim_m3_1 w=[dict get $sizes buf_cap_w] l=[dict get $sizes buf_cap_l]" \
        "Xr bmid bin 0 sky130_fd_pr__res_xhigh_po w=[dict get $sizes buf_fb_w] l=[dict get $sizes buf_fb_l]" \
        "Xp1 bmid bin vb vb sky130_fd_pr__pfet_01v8 w=[dict get $sizes buf1_wp] l=[dict get $sizes buf_l] nf=1 [hopcoil::characterise::diffusion [dict get $sizes buf1_wp]]" \
        "Xn1 bmid bin 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $sizes buf1_wn] l=[dict get $sizes buf_l] nf=1 [hopcoil::characterise::diffusion [dict get $sizes buf1_wn]]" \
        "Xp2 clk bmid vb vb sky130_fd_pr__pfet_01v8 w=[dict get $sizes buf2_wp] l=[dict get $sizes buf_l] nf=1 [hopcoil::characterise::diffusion [dict get $sizes buf2_wp]]" \
        "Xn2 clk bmid 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $sizes buf2_wn] l=[dict get $sizes buf_l] nf=1 [hopcoil::characterise::diffusion [dict get $sizes buf2_wn]]" \
        "cclk clk 0 $load" "vbuf vb 0 dc 1.8"] \n]
}

# Capacitance of one MIM by the kit's own expression
proc hopcoil::tank::mim {data side} {
    set ca [dict get $data mim ca_f_per_um2]
    set dw [dict get $data mim dw_um]
    return [expr {$ca * ($side + $dw) * ($side + $dw)}]
}

# Admittance of the spiral's hot end with its cold end on vdd
proc hopcoil::tank::spiral_exact {data f} {
    set omega [expr {2.0 * acos(-1) * $f}]
    set elements [hopcoil::model::elements [dict get $data geometry] [dict get $data process] $f]
    set l [expr {[dict get $data ls] - [dict get $data m]}]
    set y [cinv [list [expr {[dict get $elements rs] + [dict get $data lead]}] [expr {$omega * $l}]]]
    set y [cadd $y [list 0 [expr {$omega * [dict get $elements cs]}]]]
    set substrate [list [expr {1.0 / [dict get $elements rsi]}] [expr {$omega * [dict get $elements csi]}]]
    set oxide [series [list 0 [expr {$omega * [dict get $elements cox]}]] $substrate]
    return [cadd $y $oxide]
}

# Tabulate the spiral's admittance so that the solvers read it cheaply
proc hopcoil::tank::spiral_table {data} {
    set freqs [steps 1.0e9 4.0e9 0.01e9]
    set table [dict create freqs $freqs re {} im {}]
    foreach f $freqs {
        lassign [spiral_exact $data $f] re im
        dict lappend table re $re
        dict lappend table im $im
    }
    return $table
}

proc hopcoil::tank::spiral {data f} {
    set table [dict get $data spiral]
    set freqs [dict get $table freqs]
    return [list [interp $freqs [dict get $table re] $f "frequency"] [interp $freqs [dict get $table im] $f "frequency"]]
}

# Capacitance and conductance of the varactor averaged over the swing
#
# A nonlinear capacitor driven by v0 + A cos(theta) presents to the
# fundamental the mean of C weighted by 2 sin^2(theta) / pi.
proc hopcoil::tank::varactor {data sizes vtune amplitude} {
    set vgates [dict get $data varactor vgates]
    set table [dict get $data varactor table]
    set vtunes [dict get $data varactor vtunes]
    set vdd [dict get $data vdd]
    set nf [dict get $sizes var_nf]

    # Take the two tuning columns around vtune
    set low [lindex $vtunes 0]
    foreach v $vtunes {
        if {$v <= $vtune + 1e-9} { set low $v }
    }
    set index [lsearch -exact $vtunes $low]
    set high [lindex $vtunes [expr {min($index + 1, [llength $vtunes] - 1)}]]
    if {$vtune < [lindex $vtunes 0] - 1e-9 || $vtune > [lindex $vtunes end] + 1e-9} {
        fail "vtune $vtune is outside the characterised range [lindex $vtunes 0] to [lindex $vtunes end]"
    }
    set share [expr {$high == $low ? 0.0 : ($vtune - $low) / ($high - $low)}]

    set count 16
    set c 0.0
    set g 0.0
    for {set i 0} {$i < $count} {incr i} {
        set theta [expr {acos(-1) * ($i + 0.5) / $count}]
        set weight [expr {2.0 * pow(sin($theta), 2) / $count}]
        set vg [expr {$vdd + $amplitude * cos($theta)}]
        foreach kind {c g} {
            set a [interp $vgates [dict get $table $kind,$low] $vg "varactor gate voltage"]
            set b [interp $vgates [dict get $table $kind,$high] $vg "varactor gate voltage"]
            set $kind [expr {[set $kind] + $weight * ($a + $share * ($b - $a))}]
        }
    }
    return [list [expr {$g * $nf}] [expr {$c * $nf}]]
}

# Fundamental current of the clamp at a peak excursion above vdd
proc hopcoil::tank::clamp_current {data sizes amplitude} {
    set over [dict get $data clamp over]
    set current [dict get $data clamp current]
    set count 32
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set theta [expr {acos(-1) * ($i + 0.5) / $count}]
        set v [expr {$amplitude * cos($theta)}]
        if {$v > 0} {
            set sum [expr {$sum + [interp $over $current $v "clamp excursion"] * cos($theta)}]
        }
    }
    return [expr {2.0 * $sum / $count * [dict get $sizes clamp_nf]}]
}

# Operating point of the pair at its share of the tail current
#
# The tail current depends on the tail node, which is the pair's source,
# so the two are iterated to agreement.
proc hopcoil::tank::pair_point {data sizes} {
    set nf [dict get $sizes pair_nf]
    set points [dict get $data pair]
    set falling_vs [lreverse [lmap p $points {dict get $p vs}]]
    set rising_id [lreverse [lmap p $points {dict get $p id}]]
    set vs 1.0
    for {set i 0} {$i < 6} {incr i} {
        set id [expr {[tail_current $data $sizes $vs] / 2.0 / $nf}]
        set vs [interp $rising_id $falling_vs $id "pair finger current"]
    }
    set result [dict create vs $vs id $id]
    foreach key {gm cgg cgd cdb side} {
        dict set result $key [expr {[interp [lmap p $points {dict get $p vs}] [lmap p $points {dict get $p $key}] $vs "pair source voltage"] * $nf}]
    }
    return $result
}

# Whether each pair finger's share of the tail lies inside the sweep
#
# The tail current is taken at the highest swept source voltage, where
# the tail carries the most current, so a pair that fits there fits at
# every source voltage that the operating point's iteration may try.
proc hopcoil::tank::pair_fits {data sizes} {
    set points [dict get $data pair]
    set highest [tcl::mathfunc::max {*}[lmap p $points {dict get $p vs}]]
    set most [tcl::mathfunc::max {*}[lmap p $points {dict get $p id}]]
    return [expr {[tail_current $data $sizes $highest] / 2.0 / [dict get $sizes pair_nf] <= $most}]
}

# Tail current at the tail node voltage vs
proc hopcoil::tank::tail_current {data sizes vs} {
    set bias [dict get $data bias]
    set finger [interp [dict get $bias vds] [dict get $bias tail] $vs "tail drain voltage"]
    return [expr {$finger * [dict get $sizes tail_nf]}]
}

# Admittance of bit k of the bank on one side
#
# The switch floats between the two sides' bottom plates, so in the
# differential half circuit each side sees half its on resistance.
proc hopcoil::tank::bank_bit {data sizes k on omega} {
    set units [expr {1 << $k}]
    set c [expr {$units * [mim $data [dict get $sizes bank_cap_w]]}]
    set cap [list 0 [expr {$omega * $c}]]
    set width [expr {$units * [dict get $sizes bank_sw_w]}]
    if {$on} {
        set node [list [expr {2.0 * $width / [dict get $data switch r_on]}] 0]
    } else {
        set node [list [expr {1.0 / [dict get $data rb]}] [expr {$omega * $width * [dict get $data switch c_off]}]]
    }
    return [series $cap $node]
}

# Everything on one side of the tank except the spiral
#
# The pair loads the small signal with its gm less the terminal
# conductance of one side, gm + side. That holds the output conductance
# and the transconductance lost in the kit's series resistance, which
# the startup bench also leaves in R_tank, since it adds back the gm that
# BSIM4 reports. Once the pair switches, each device is off for half the
# period and simulation shows the swing of a tank without it.
proc hopcoil::tank::rest {data sizes band vtune amplitude omega options pair} {
    set g [expr {$amplitude > 0 ? 0.0 : [dict get $pair gm] + [dict get $pair side]}]
    set c [expr {[dict get $pair cgg] + 3.0 * [dict get $pair cgd] + [dict get $pair cdb]}]

    # Add the loads, the buffer on one side and the fixed pair of MIMs
    set c [expr {$c + [dict get $options -load-out] + [dict get $options -wire-cap] + 0.5 * [dict get $data buffer c_par]}]
    set g [expr {$g + 0.5 * [dict get $data buffer g_par]}]
    set c [expr {$c + 4.0 * [mim $data [dict get $sizes fix_cap_w]]}]
    set c [expr {$c + [dict get $sizes clamp_nf] * [dict get $data clamp c]}]

    # Add the varactor at its swing
    lassign [varactor $data $sizes $vtune $amplitude] gv cv
    set g [expr {$g + $gv}]
    set c [expr {$c + $cv}]

    # Add each bit of the bank
    set y [list $g [expr {$omega * $c}]]
    for {set k 0} {$k < 4} {incr k} {
        set y [cadd $y [bank_bit $data $sizes $k [expr {($band >> $k) & 1}] $omega]]
    }
    return $y
}

# Frequency and parallel resistance of one side at one state
#
# The susceptance rises with frequency through resonance, so a
# bracketed secant step (regula falsi with the Illinois rule) finds it.
proc hopcoil::tank::resonance {data sizes band vtune amplitude options pair} {
    set low 1.05e9
    set high 3.95e9
    set blow [susceptance $data $sizes $band $vtune $amplitude $options $pair $low]
    set bhigh [susceptance $data $sizes $band $vtune $amplitude $options $pair $high]
    # Report a tank that resonates out of range at the range's end
    if {$blow >= 0 || $bhigh <= 0} {
        set f [expr {$blow >= 0 ? $low : $high}]
        set omega [expr {2.0 * acos(-1) * $f}]
        set y [cadd [spiral $data $f] [rest $data $sizes $band $vtune $amplitude $omega $options $pair]]
        return [list $f [expr {1.0 / max([lindex $y 0], 1e-12)}]]
    }
    set side 0
    for {set i 0} {$i < 60} {incr i} {
        set f [expr {$high - $bhigh * ($high - $low) / ($bhigh - $blow)}]
        set b [susceptance $data $sizes $band $vtune $amplitude $options $pair $f]
        if {abs($high - $low) < 1e3 || $b == 0} {
            break
        }
        if {$b < 0} {
            set low $f
            set blow $b
            if {$side == -1} { set bhigh [expr {$bhigh / 2.0}] }
            set side -1
        } else {
            set high $f
            set bhigh $b
            if {$side == 1} { set blow [expr {$blow / 2.0}] }
            set side 1
        }
        if {abs($b) < 1e-9} {
            break
        }
    }
    set omega [expr {2.0 * acos(-1) * $f}]
    set y [cadd [spiral $data $f] [rest $data $sizes $band $vtune $amplitude $omega $options $pair]]
    if {[lindex $y 0] <= 0} {
        fail "the tank at band $band has no loss at [format %.4g $f] Hz"
    }
    return [list $f [expr {1.0 / [lindex $y 0]}]]
}

proc hopcoil::tank::susceptance {data sizes band vtune amplitude options pair f} {
    set omega [expr {2.0 * acos(-1) * $f}]
    return [lindex [cadd [spiral $data $f] [rest $data $sizes $band $vtune $amplitude $omega $options $pair]] 1]
}

# Amplitude that the drive sustains at a trial amplitude, less the trial
proc hopcoil::tank::excess {data sizes band vtune a drive options pair} {
    lassign [resonance $data $sizes $band $vtune $a $options $pair] f r
    return [expr {($drive - [clamp_current $data $sizes $a]) * $r - $a}]
}

# Predict every figure of one state: band code, vtune, at one corner
#
# The single-ended amplitude A solves A = ((2/pi) I_tail - I_clamp(A)) R(A),
# since each side's current switches between 0 and I_tail.
proc hopcoil::tank::state {data sizes band vtune options pair} {
    variable pi
    set vdd [dict get $data vdd]
    set tail [tail_current $data $sizes [dict get $pair vs]]
    set drive [expr {2.0 / $pi * $tail}]

    # Solve the amplitude by regula falsi on the bracket 0 to 1 V
    #
    # A swing past 1 V breaks the pair's rating, so it is reported as 1 V
    # and the stress row catches it.
    set low 0.0
    set high 1.0
    set hlow [excess $data $sizes $band $vtune $low $drive $options $pair]
    set hhigh [excess $data $sizes $band $vtune $high $drive $options $pair]
    set a 0.0
    if {$hlow > 0 && $hhigh < 0} {
        set side 0
        for {set i 0} {$i < 50} {incr i} {
            set a [expr {$high - $hhigh * ($high - $low) / ($hhigh - $hlow)}]
            set h [excess $data $sizes $band $vtune $a $drive $options $pair]
            if {abs($h) < 1e-5 || $high - $low < 1e-5} {
                break
            }
            if {$h > 0} {
                set low $a
                set hlow $h
                if {$side == 1} { set hhigh [expr {$hhigh / 2.0}] }
                set side 1
            } else {
                set high $a
                set hhigh $h
                if {$side == -1} { set hlow [expr {$hlow / 2.0}] }
                set side -1
            }
        }
    } elseif {$hhigh >= 0} {
        set a $high
    }
    lassign [resonance $data $sizes $band $vtune $a $options $pair] f r
    lassign [resonance $data $sizes $band $vtune 0.0 $options $pair] f0 r0

    # Find the divider voltage, which no switch loads at DC
    set top [dict get $data vb_top]
    set bottom [dict get $data vb_bottom]
    set vb [expr {$vdd * $bottom / ($top + $bottom)}]
    set divider [expr {$vdd / ($top + $bottom)}]
    set idd [expr {$tail + [dict get $data bias iref] + $divider}]

    # Collect the largest device voltages
    set vs [dict get $pair vs]
    set terms [dict create \
        pair_vgd [expr {2.0 * $a}] \
        pair_peak [expr {$vdd + $a - [source_low $data $sizes $a $tail]}] \
        varactor_vgs [expr {$vdd + $a - $vtune}] \
        clamp_vbs $vdd \
        switch_vgs [expr {$vdd - $vb}]]
    set forward [dict create grounded 0.0]
    set c_mim [mim $data [dict get $sizes bank_cap_w]]
    set c_node [expr {[dict get $sizes bank_sw_w] * [dict get $data switch c_off]}]
    set swing_node [expr {$a * $c_mim / ($c_mim + $c_node)}]
    if {$band != 15} {
        dict set terms switch_vgd [expr {$vb + $swing_node}]
        dict set terms switch_vds [expr {2.0 * $swing_node}]
        dict set forward switch_drain [expr {$swing_node - $vb}]
    }

    set gm [dict get $pair gm]
    return [dict create f $f r $r f_small $f0 r_small $r0 amplitude $a swing [expr {2.0 * $a}] \
        gm_rp [expr {$gm * $r0}] idd $idd vb $vb tail $tail \
        stress [tcl::mathfunc::max {*}[dict values $terms]] stress_terms $terms \
        forward [tcl::mathfunc::max {*}[dict values $forward]] forward_terms $forward]
}

# Predict the rows of one corner over every band and both ends of vtune
proc hopcoil::tank::predict {data sizes options} {
    variable bands
    set pair [pair_point $data $sizes]
    set states {}
    for {set band 0} {$band < $bands} {incr band} {
        foreach end {low high cal} {
            dict set states $band,$end [state $data $sizes $band [dict get $sizes vtune_$end] $options $pair]
        }
    }
    return [summarise $states $options [dict create pair $pair]]
}

# Reduce the states of one corner to its rows
proc hopcoil::tank::summarise {states options extra} {
    variable bands
    set freqs {}
    foreach key [dict keys $states] {
        lappend freqs [dict get $states $key f]
    }
    set result $extra
    dict set result states $states
    dict set result f_low [tcl::mathfunc::min {*}$freqs]
    dict set result f_high [tcl::mathfunc::max {*}$freqs]
    dict set result overlap [overlap [lmap band [steps 0 [expr {$bands - 1}] 1] {
        list [dict get $states $band,low f] [dict get $states $band,high f]
    }]]
    foreach {name key pick} {swing swing min idd idd max stress stress max forward forward max} {
        dict set result $name [tcl::mathfunc::$pick {*}[lmap state [dict values $states] {dict get $state $key}]]
    }
    dict set result gm_rp [expr {min([dict get $states 0,cal gm_rp], [dict get $states [expr {$bands - 1}],cal gm_rp])}]

    # Find the largest step at vtune_cal and the least reach on each side
    set step 0.0
    for {set band 0} {$band < $bands - 1} {incr band} {
        set a [dict get $states $band,cal f]
        set b [dict get $states [expr {$band + 1}],cal f]
        set step [expr {max($step, abs($a - $b) / min($a, $b))}]
    }
    set reach 1.0
    for {set band 0} {$band < $bands} {incr band} {
        set cal [dict get $states $band,cal f]
        foreach end {low high} {
            set reach [expr {min($reach, abs([dict get $states $band,$end f] - $cal) / $cal)}]
        }
    }
    dict set result step $step
    dict set result reach $reach
    dict set result needed_reach [expr {$step / 2.0 + 1.0 / [dict get $options -edges]}]
    dict set result band0_cal [dict get $states 0,cal f]
    dict set result band15_cal [dict get $states [expr {$bands - 1}],cal f]
    return $result
}

# Least overlap of adjacent bands as a share of the narrower band
#
# Each band is a pair of frequencies in either order; the overlap is the
# intersection of the two ranges, negative where they leave a gap.
proc hopcoil::tank::overlap {ranges} {
    set least ""
    for {set k 0} {$k < [llength $ranges] - 1} {incr k} {
        lassign [lindex $ranges $k] a1 a2
        lassign [lindex $ranges [expr {$k + 1}]] b1 b2
        set alow [expr {min($a1, $a2)}]
        set ahigh [expr {max($a1, $a2)}]
        set blow [expr {min($b1, $b2)}]
        set bhigh [expr {max($b1, $b2)}]
        set narrow [expr {min($ahigh - $alow, $bhigh - $blow)}]
        if {$narrow <= 0} {
            fail "band [expr {$narrow == $ahigh - $alow ? $k : $k + 1}] has no tuning range"
        }
        set shared [expr {min($ahigh, $bhigh) - max($alow, $blow)}]
        set share [expr {100.0 * $shared / $narrow}]
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    if {$least eq ""} {
        fail "overlap needs two bands or more"
    }
    return $least
}

# Predict only the listed states of one corner
proc hopcoil::tank::some {data sizes options keys} {
    set pair [pair_point $data $sizes]
    set states {}
    foreach key $keys {
        lassign [split $key ,] band end
        dict set states $key [state $data $sizes $band [dict get $sizes vtune_$end] $options $pair]
    }
    return $states
}

# Small-signal frequency of one state, with no swing on the varactor
proc hopcoil::tank::small {data sizes band end options} {
    set pair [pair_point $data $sizes]
    return [resonance $data $sizes $band [dict get $sizes vtune_$end] 0.0 $options $pair]
}

# Find the tuning voltage at mid-capacitance of the small-signal C-V
proc hopcoil::tank::calibration_voltage {data sizes} {
    set vdd [dict get $data vdd]
    set low [dict get $sizes vtune_low]
    set high [dict get $sizes vtune_high]
    set clow [lindex [varactor $data $sizes $low 0.0] 1]
    set chigh [lindex [varactor $data $sizes $high 0.0] 1]
    set middle [expr {($clow + $chigh) / 2.0}]
    for {set i 0} {$i < 30} {incr i} {
        set v [expr {($low + $high) / 2.0}]
        set c [lindex [varactor $data $sizes $v 0.0] 1]
        if {($c - $middle) * ($clow - $chigh) > 0} {
            set low $v
        } else {
            set high $v
        }
    }
    return [format %.2f [expr {($low + $high) / 2.0}]]
}

# Round up to a grid
proc hopcoil::tank::ceiling {value grid} {
    return [format %.4g [expr {ceil($value / $grid - 1e-9) * $grid}]]
}

# Size the fixed and bank capacitors so that the bands cover the row at every corner
#
# Band 0 at vtune_cal must reach the band_high row and band 15 the
# band_low row at every corner, each with the edge margin, which sets
# the fixed capacitance and the bank unit together.
proc hopcoil::tank::plan {all sizes options rows} {
    variable design
    set top [expr {[dict get $rows band_high] * 1e9 * (1.0 + [dict get $options -edge-margin])}]
    set bottom [expr {[dict get $rows band_low] * 1e9 * (1.0 - [dict get $options -edge-margin])}]
    set grid [dict get $design cap_grid]
    set least [expr {int(round([dict get $design min_cap_side] / $grid))}]
    for {set i 0} {$i < 8} {incr i} {
        set before [list [dict get $sizes bank_cap_w] [dict get $sizes fix_cap_w]]

        # Grow the fixed capacitor until band 0 just reaches the top at the slowest corner
        set steps [least {{n} {
            upvar sizes sizes all all options options grid grid top top
            dict set sizes fix_cap_w [format %.4g [expr {$n * $grid}]]
            expr {[worst $all $sizes $options {0,cal} f min] < $top}
        } ::hopcoil::tank} $least [expr {int(round([dict get $design max_fix_side] / $grid))}] \
            "band_high: band 0 reaches [dict get $rows band_high] GHz at every corner even with the largest fixed capacitor"]
        # Where band 0 misses the top even with the least fixed capacitor,
        # keep the least, since nothing else the plan sizes raises band 0;
        # the command prints the shortfall as a note
        dict set sizes fix_cap_w [format %.4g [expr {max($steps - 1, $least) * $grid}]]
        dict set sizes fix_cap_l [dict get $sizes fix_cap_w]

        # Grow the bank unit until band 15 reaches the bottom at the fastest corner
        set steps [least {{n} {
            upvar sizes sizes all all options options grid grid bottom bottom
            dict set sizes bank_cap_w [format %.4g [expr {$n * $grid}]]
            dict set sizes bank_sw_w [switch_width [lindex $all 0] [dict get $sizes bank_cap_w]]
            expr {[worst $all $sizes $options {15,cal} f max] <= $bottom}
        } ::hopcoil::tank} $least [expr {int(round([dict get $design max_unit_side] / $grid))}] \
            "band_low: band 15 misses [dict get $rows band_low] GHz at some corner even with the largest bank unit"]
        dict set sizes bank_cap_w [format %.4g [expr {$steps * $grid}]]
        dict set sizes bank_cap_l [dict get $sizes bank_cap_w]
        dict set sizes bank_sw_w [switch_width [lindex $all 0] [dict get $sizes bank_cap_w]]
        if {$before eq [list [dict get $sizes bank_cap_w] [dict get $sizes fix_cap_w]]} {
            break
        }
    }
    return $sizes
}

# Width of a bank unit's switch for the set quality factor at the first corner
proc hopcoil::tank::switch_width {data side} {
    variable design
    set omega [expr {2.0 * acos(-1) * 2.4e9}]
    set width [expr {$omega * [mim $data $side] * [dict get $data switch r_on] * [dict get $design switch_q]}]
    return [format %.2f [expr {max(0.42, $width)}]]
}

# Size the tank and devices from the spiral in the size file
proc hopcoil::tank::size {args} {
    variable defaults
    variable design
    set options [dict merge $defaults $args]
    foreach name [dict keys $args] {
        if {![dict exists $defaults $name]} {
            fail "unknown option '$name' (known: [join [dict keys $defaults] {, }])"
        }
    }
    foreach name {-gap -load-out -load-clk -edges -margin -edge-margin -volt-margin -iref -passes -wire-cap -lead-ohm} {
        set value [dict get $options $name]
        if {![hopcoil::finite $value] || $value < 0 || ($name in {-gap -edges -iref -passes} && $value <= 0)} {
            fail "option $name must be a positive number, not '$value'"
        }
    }
    set path [dict get $options -sizes]
    set all_sizes [hopcoil::sizes::read $path]
    if {![dict exists $all_sizes spiral]} {
        fail "$path has no spiral block; run hopcoil spiral first"
    }
    set rows [rows [dict get $options -limits]]
    set corners [hopcoil::corners::read_with [dict get $options -limits] [dict get $options -config]]
    hopcoil::characterise::configure -root [dict get $options -root]

    # Build the spiral and its mirrored twin with the underpass
    set geometry [hopcoil::geometry::spiral {*}[lmap key {N Z L1 L2 w s} {hopcoil::sizes::get $all_sizes spiral $key $path}]]
    set stack [hopcoil::stack::read]
    set t [dict get [hopcoil::stack::corner $stack] t_um]
    lassign [mutual $geometry [dict get $options -gap] $t] ls m

    # Start from the fixed choices and a first guess of the rest
    set sizes [dict filter $design script {key value} {expr {![string match *_finger $key] && $key ni {gate_tau clamp_model vb_target divider_current switch_q cap_grid min_cap_side max_fix_side max_unit_side bank_bias_ohm}}}]
    dict set sizes pair_nf 16
    dict set sizes tail_nf 24
    dict set sizes clamp_nf 4
    dict set sizes var_nf 4
    dict set sizes fix_cap_w 8
    dict set sizes bank_cap_w 4
    dict set sizes bank_sw_w 4
    dict set sizes vtune_high [dict get [lindex $corners 0] vdd]
    dict set sizes vtune_low 0.8
    dict set sizes vtune_cal 1.1

    # Set the resistor lengths at the first corner
    set first [lindex $corners 0]
    set sizes [resistors $first $sizes $options]

    # Measure every corner once; the sizing only scales what was measured
    set all {}
    foreach corner $corners {
        puts "tank: characterising [dict get $corner name]"
        flush stdout
        lappend all [measure $corner $sizes $stack $geometry $ls $m $options]
    }
    set typical [lindex $all 0]

    # Iterate the sizing until it stops changing or repeats itself
    set seen {}
    for {set pass 1} {$pass <= [dict get $options -passes]} {incr pass} {
        set before $sizes
        lappend seen $sizes
        set sizes [plan $all $sizes $options $rows]
        set sizes [tail $all $sizes $options $rows]
        set sizes [pair $all $sizes $options $rows]
        set sizes [clamp $all $sizes $options $rows]
        set sizes [tuning $all $sizes $options $rows]
        dict set sizes vtune_cal [calibration_voltage $typical $sizes]
        puts "tank: pass $pass: [summary $sizes]"
        flush stdout
        if {$sizes eq $before} {
            break
        }
        set again [lsearch -exact $seen $sizes]
        if {$again >= 0} {
            set sizes [larger [lrange $seen $again end]]
            puts "tank: the passes repeat, so every size takes its largest value of the cycle: [summary $sizes]"
            break
        }
    }

    # Slow each switch's gate so that it opens over a few periods
    set sizes [gates $typical $sizes]

    # Predict every corner and hold it to the rows
    set table {}
    foreach data $all {
        dict set table [dict get $data corner name] [predict $data $sizes $options]
    }
    set problems [check $table $rows]
    return [dict create sizes $sizes table $table problems $problems rows $rows m $m ls $ls k [expr {$m / $ls}] \
        gap [dict get $options -gap] corners $corners options $options]
}

# Take the largest value of every numeric size over a cycle of passes
proc hopcoil::tank::larger {cycle} {
    set result [lindex $cycle 0]
    foreach sizes [lrange $cycle 1 end] {
        dict for {key value} $sizes {
            if {$value > [dict get $result $key]} {
                dict set result $key $value
            }
        }
    }
    return $result
}

# Set the gate resistor of each bit for the same gate time constant
#
# A switch that opens within one period samples the tank's voltage on
# its bottom plates, and the offset it leaves breaks the junction and
# VDS ratings for a nanosecond; a slower gate lets the bias follow.
proc hopcoil::tank::gates {data sizes} {
    variable design
    set per_um [expr {[dict get [hopcoil::characterise::resistor [dict get $data corner] res_xhigh_po \
        [dict get $design bank_gate_w] 10] r] / 10.0}]
    dict set sizes bank_gate_w [dict get $design bank_gate_w]
    for {set k 0} {$k < 4} {incr k} {
        set c [expr {(1 << $k) * [dict get $sizes bank_sw_w] * [dict get $data switch c_gate]}]
        set r [expr {[dict get $design gate_tau] / $c}]
        dict set sizes bank_gate_l$k [format %.2f [expr {max(0.5, $r / $per_um)}]]
    }
    return $sizes
}

# Add the met4 underpass to the segments, since it carries the same current
proc hopcoil::tank::with_underpass {geometry} {
    lassign [dict get $geometry inner] x y
    set end [expr {[dict get $geometry L1] - [dict get $geometry w] / 2.0}]
    if {$end > $x} {
        dict lappend geometry segments [dict create axis x at $y from $x to $end sign 1 length [expr {$end - $x}]]
    }
    return $geometry
}

# Find Ls over the whole drawn path of one spiral, in H
#
# The spiral's current flows through the met4 underpass on its way to the
# tank node, so the tank's Ls is the Greenhouse sum with the underpass
# among the segments. The paper's model, and its own study, leave it out.
proc hopcoil::tank::drawn_inductance {geometry t} {
    return [hopcoil::greenhouse::inductance [with_underpass $geometry] $t]
}

# Find Ls and the mutual inductance M of the mirrored pair
#
# Ls is over the drawn path, underpass included. M is summed over both
# spirals with their underpasses, at the gap between their facing outer
# edges. Returns Ls and M in H.
proc hopcoil::tank::mutual {geometry gap t} {
    set ls [drawn_inductance $geometry $t]
    lassign [hopcoil::geometry::pair [with_underpass $geometry] $gap] p n
    set m [hopcoil::greenhouse::coupling [dict get $p segments] [dict get $n segments] [dict get $geometry w] $t]
    return [list $ls $m]
}

# Set the reference resistor for the bias current and the bank's bias resistors
proc hopcoil::tank::resistors {corner sizes options} {
    variable design
    set char [list -root [dict get $options -root]]
    set vdd [dict get $corner vdd]

    # Scale the reference resistor twice to the set current
    dict set sizes bias_l 20
    for {set i 0} {$i < 3} {incr i} {
        set bias [bias $corner $sizes]
        set r [dict get [hopcoil::characterise::resistor $corner res_high_po [dict get $sizes bias_w] [dict get $sizes bias_l] {*}$char] r]
        set want [expr {($vdd - [dict get $bias vgs]) / [dict get $options -iref]}]
        dict set sizes bias_l [format %.2f [expr {[dict get $sizes bias_l] * $want / $r}]]
    }

    # Set the divider and the drain bias resistors from one length of xhigh_po
    set per_um [expr {[dict get [hopcoil::characterise::resistor $corner res_xhigh_po [dict get $design vb_w] 10 {*}$char] r] / 10.0}]
    set total [expr {$vdd / [dict get $design divider_current]}]
    set bottom [expr {$total * [dict get $design vb_target] / $vdd}]
    dict set sizes vb_bottom_l [format %.2f [expr {$bottom / $per_um}]]
    dict set sizes vb_top_l [format %.2f [expr {($total - $bottom) / $per_um}]]
    dict set sizes bank_bias_l [format %.2f [expr {[dict get $design bank_bias_ohm] / $per_um}]]
    return $sizes
}

# Find the least whole number in a range for which a test holds
#
# The test is tried at doubling numbers from the low end, since very
# large devices pull the tank out of range, and then bisected.
proc hopcoil::tank::least {test low high what} {
    if {[uplevel 1 [list apply $test $low]]} {
        return $low
    }
    set fail $low
    set try [expr {max($low + 1, 2 * $low)}]
    while {1} {
        set try [expr {min($try, $high)}]
        if {[uplevel 1 [list apply $test $try]]} {
            break
        }
        if {$try >= $high} {
            fail $what
        }
        set fail $try
        set try [expr {2 * $try}]
    }
    set pass $try
    while {$pass - $fail > 1} {
        set middle [expr {($fail + $pass) / 2}]
        if {[uplevel 1 [list apply $test $middle]]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return $pass
}

# Least figure over the listed states of every corner
proc hopcoil::tank::worst {all sizes options keys figure pick} {
    set values {}
    foreach data $all {
        foreach state [dict values [some $data $sizes $options $keys]] {
            lappend values [dict get $state {*}$figure]
        }
    }
    return [tcl::mathfunc::$pick {*}$values]
}

# Pick the least tail that holds the swing row with margin at every corner
proc hopcoil::tank::tail {all sizes options rows} {
    set want [expr {[dict get $rows swing] * (1.0 + [dict get $options -margin])}]
    set most [expr {int(ceil(1.5e-3 * [dict get $rows core_current] / [dict get [lindex $all 0] bias iref]))}]
    set nf [least {{nf} {
        upvar sizes sizes all all options options want want
        dict set sizes tail_nf $nf
        expr {[worst $all $sizes $options {15,low 15,high 0,low} swing min] >= $want}
    } ::hopcoil::tank} 2 $most [format "swing: no tail of up to %d fingers, 1.5 times the core current row, gives %.3g V at every corner" $most $want]]
    dict set sizes tail_nf $nf
    return $sizes
}

# Pick the least pair that holds gm_rp with margin at every corner
proc hopcoil::tank::pair {all sizes options rows} {
    set want [expr {[dict get $rows gm_rp] * (1.0 + [dict get $options -margin])}]
    set half [least {{half} {
        upvar sizes sizes all all options options want want
        dict set sizes pair_nf [expr {2 * $half}]
        set least 1e9
        foreach data $all {
            # A pair whose fingers would carry more than the sweep reached is too small
            if {![pair_fits $data $sizes]} {
                return 0
            }
            set point [pair_point $data $sizes]
            foreach band {0 15} {
                lassign [small $data $sizes $band cal $options] f r
                set least [expr {min($least, [dict get $point gm] * $r)}]
            }
        }
        expr {$least >= $want}
    } ::hopcoil::tank} 1 60 [format "gm_rp: no pair of up to 120 fingers gives %.3g at every corner" $want]]
    dict set sizes pair_nf [expr {2 * $half}]
    return $sizes
}

# Pick the least clamp that keeps the pair's gate to drain within the rating
proc hopcoil::tank::clamp {all sizes options rows} {
    set want [expr {[dict get $rows stress] - [dict get $options -volt-margin]}]
    set nf [least {{nf} {
        upvar sizes sizes all all options options want want
        dict set sizes clamp_nf $nf
        expr {[worst $all $sizes $options {0,high 0,low} stress max] <= $want}
    } ::hopcoil::tank} 1 800 [format "stress: no clamp of up to 800 fingers keeps the pair within %.3g V at every corner" $want]]
    dict set sizes clamp_nf $nf
    return $sizes
}

# Set the low end of vtune and the varactor for reach and overlap
proc hopcoil::tank::tuning {all sizes options rows} {
    # Keep the varactor's gate to channel within the rating at the largest swing
    set most [worst $all $sizes $options {0,high 15,high} amplitude max]
    set vdd [dict get [lindex $all 0] vdd]
    set low [ceiling [expr {$vdd + $most - [dict get $rows stress] + [dict get $options -volt-margin]}] 0.05]
    dict set sizes vtune_low [expr {max($low, 0.4)}]

    # Grow the varactor until each side of vtune_cal reaches far enough
    set overlap [expr {[dict get $rows band_overlap] * (1.0 + [dict get $options -margin])}]
    set nf [least {{nf} {
        upvar sizes sizes all all options options overlap overlap
        dict set sizes var_nf $nf
        foreach data $all {
            set states [some $data $sizes $options {0,low 0,high 0,cal 1,low 1,high 1,cal 14,low 14,high 14,cal 15,low 15,high 15,cal}]
            set step 0.0
            foreach {a b} {0 1 14 15} {
                set fa [dict get $states $a,cal f]
                set fb [dict get $states $b,cal f]
                set step [expr {max($step, abs($fa - $fb) / min($fa, $fb))}]
            }
            set need [expr {($step / 2.0 + 1.0 / [dict get $options -edges]) * (1.0 + [dict get $options -margin])}]
            foreach band {0 1 14 15} {
                set cal [dict get $states $band,cal f]
                if {($cal - [dict get $states $band,low f]) / $cal < $need
                    || ([dict get $states $band,high f] - $cal) / $cal < $need} {
                    return 0
                }
            }
            set ranges [lmap band {0 1 14 15} {list [dict get $states $band,low f] [dict get $states $band,high f]}]
            if {[overlap [lrange $ranges 0 1]] < $overlap || [overlap [lrange $ranges 2 3]] < $overlap} {
                return 0
            }
        }
        return 1
    } ::hopcoil::tank} 1 400 "cal_reach: no varactor of up to 400 fingers reaches half the band step and the count resolution on each side of vtune_cal"]
    dict set sizes var_nf $nf
    return $sizes
}

# One line of the sizes that the passes change
proc hopcoil::tank::summary {sizes} {
    set words {}
    foreach key {pair_nf tail_nf clamp_nf var_nf fix_cap_w bank_cap_w bank_sw_w vtune_low vtune_cal} {
        lappend words "$key=[dict get $sizes $key]"
    }
    return [join $words " "]
}

# Hold the predicted figures of every corner to the rows
proc hopcoil::tank::check {table rows} {
    set problems {}
    dict for {name result} $table {
        if {[dict get $result f_low] <= 1.05e9 || [dict get $result f_high] >= 3.95e9} {
            lappend problems "tank at $name resonates outside 1.05 to 3.95 GHz, where the model is tabulated"
        }
        foreach {row key scale side} {band_low f_low 1e-9 max band_high f_high 1e-9 min band_overlap overlap 1 min
            core_current idd 1e3 max gm_rp gm_rp 1 min swing swing 1 min stress stress 1 max body_forward forward 1 max} {
            set value [expr {[dict get $result $key] * $scale}]
            set bound [dict get $rows $row]
            if {($side eq "min" && $value < $bound) || ($side eq "max" && $value > $bound)} {
                lappend problems [format "%s at %s: predicted %.4g against %s %s" $row $name $value $side $bound]
            }
        }
        if {[dict get $result reach] < [dict get $result needed_reach]} {
            lappend problems [format "cal_reach at %s: vtune reaches %.3g%% on its shorter side against %.3g%% needed" \
                $name [expr {100 * [dict get $result reach]}] [expr {100 * [dict get $result needed_reach]}]]
        }
    }
    return $problems
}

# Least margin of every row over the corners, as a line each
proc hopcoil::tank::margins {table rows} {
    set lines {}
    foreach {row key scale side} {band_low f_low 1e-9 max band_high f_high 1e-9 min band_overlap overlap 1 min
        core_current idd 1e3 max gm_rp gm_rp 1 min swing swing 1 min stress stress 1 max body_forward forward 1 max} {
        set bound [dict get $rows $row]
        set least ""
        dict for {name result} $table {
            set value [expr {[dict get $result $key] * $scale}]
            set margin [expr {$side eq "min" ? $value - $bound : $bound - $value}]
            if {$least eq "" || $margin < [lindex $least 0]} {
                set least [list $margin $name $value]
            }
        }
        lassign $least margin name value
        lappend lines [format "margin of %-13s %9.4g at %-8s (predicted %.4g against %s %s)" $row $margin $name $value $side $bound]
    }
    return [join $lines \n]
}

# Least frequency of band 0 at vtune_cal over the corners, against the top it should reach
#
# Calibration to the band_high row settles on band 0, so where band 0
# at vtune_cal stays under the row the loop settles low by the shortfall.
proc hopcoil::tank::calibration_top {table rows options} {
    set least ""
    dict for {name result} $table {
        set f [dict get $result band0_cal]
        if {$least eq "" || $f < [lindex $least 0]} {
            set least [list $f $name]
        }
    }
    if {$least eq ""} {
        fail "calibration_top needs one corner or more"
    }
    lassign $least f name
    set row [expr {[dict get $rows band_high] * 1e9}]
    set want [expr {$row * (1.0 + [dict get $options -edge-margin])}]
    return [dict create f $f corner $name want $want short [expr {max(0.0, ($row - $f) / $row)}] reached [expr {$f >= $want}]]
}

# Sizes of the vco block of the size file
proc hopcoil::tank::block {result} {
    variable design
    set sizes [dict get $result sizes]
    set block {}
    foreach {device finger} {pair pair_finger tail tail_finger mirror mirror_finger var var_finger clamp clamp_finger} {
        dict set block ${device}_w [format %.4g [expr {[dict get $sizes ${device}_nf] * [dict get $design $finger]}]]
        dict set block ${device}_nf [dict get $sizes ${device}_nf]
        dict set block ${device}_l [dict get $sizes ${device}_l]
    }
    foreach key {bias_w bias_l bank_cap_w bank_cap_l bank_sw_w bank_sw_l bank_sw_nf bank_bias_w bank_bias_l
        bank_gate_w bank_gate_l0 bank_gate_l1 bank_gate_l2 bank_gate_l3
        vb_w vb_top_l vb_bottom_l fix_cap_w fix_cap_l buf_cap_w buf_cap_l buf_fb_w buf_fb_l
        buf1_wn buf1_wp buf2_wn buf2_wp buf_l vtune_low vtune_high vtune_cal} {
        dict set block $key [dict get $sizes $key]
    }
    set table [dict get $result table]
    set lows [lmap row [dict values $table] {dict get $row f_low}]
    set highs [lmap row [dict values $table] {dict get $row f_high}]
    dict set block k [format %.6g [dict get $result k]]
    dict set block m_ph [format %.6g [expr {[dict get $result m] * 1e12}]]
    dict set block gap_um [dict get $result gap]
    dict set block f_min_hz [format %.4g [expr {0.85 * [tcl::mathfunc::min {*}$lows]}]]
    dict set block f_max_hz [format %.4g [expr {1.15 * [tcl::mathfunc::max {*}$highs]}]]
    dict set block edges [dict get $result options -edges]
    return $block
}

# Predicted figures of every corner, for the benches' second calculations
proc hopcoil::tank::predicted {result} {
    set block {}
    dict for {name row} [dict get $result table] {
        foreach {key figure scale} {f_low f_low 1e-9 f_high f_high 1e-9 overlap overlap 1 swing swing 1
            idd idd 1e3 gm_rp gm_rp 1 stress stress 1 forward forward 1 reach reach 100} {
            dict set block ${key}_$name [format %.6g [expr {[dict get $row $figure] * $scale}]]
        }
        set pair [dict get $row pair]
        dict set block gm_$name [format %.6g [dict get $pair gm]]
        dict set block tail_ma_$name [format %.6g [expr {[dict get $row states 0,cal tail] * 1e3}]]
        foreach band {0 15} {
            set state [dict get $row states $band,cal]
            dict set block r_band${band}_$name [format %.6g [dict get $state r_small]]
            dict set block f_band${band}_$name [format %.6g [expr {[dict get $state f_small] * 1e-9}]]
            dict set block amplitude_band${band}_$name [format %.6g [dict get $state amplitude]]
            dict set block r_large_band${band}_$name [format %.6g [dict get $state r]]
        }
        dict set block vb_$name [format %.6g [dict get $row states 0,cal vb]]
    }
    return $block
}

# Hold a measured wiring capacitance and lead resistance to the allowances
#
# The capacitance is per tank node in F; the lead resistance is at the
# corner, in ohm, against the lead allowance scaled by the corner's
# wire factor as the sizing scales it. Returns a line per breach.
proc hopcoil::tank::allowance_breaches {options wiring lead factor} {
    set problems {}
    foreach {name value} [list -wire-cap [dict get $options -wire-cap] -lead-ohm [dict get $options -lead-ohm] \
        wiring $wiring lead $lead factor $factor] {
        if {![hopcoil::finite $value] || $value < 0} {
            fail "allowance: $name must be a number of 0 or more, not '$value'"
        }
    }
    if {$wiring > [dict get $options -wire-cap]} {
        lappend problems [format "wiring capacitance %.4g fF on a tank node exceeds the -wire-cap allowance of %.4g fF" \
            [expr {$wiring * 1e15}] [expr {[dict get $options -wire-cap] * 1e15}]]
    }
    set allowed [expr {[dict get $options -lead-ohm] * $factor}]
    if {$lead > $allowed} {
        lappend problems [format "lead resistance %.4g ohm exceeds the -lead-ohm allowance of %.4g ohm at this corner" $lead $allowed]
    }
    return $problems
}
