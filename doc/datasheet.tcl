#!/usr/bin/env tclsh
# Datasheet of the VCO

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hopcoil
source [file join $root signoff runs.tcl]

namespace eval sheet {
    variable root $::root
    variable options [dict create -run build/signoff/hopcoil -sizes build/sizes.tcl \
        -limits signoff/hopcoil.limits.toml -template doc/datasheet.rst.in -out doc -work build/datasheet \
        -label "" -settings rtl/band_select.tcl -verilog rtl/band_select.v]
    variable cell_figures {area_um2 width_um height_um wiring_fF}
    variable plots {bands datasheet_bands.png cal datasheet_cal.png}
    # Describe every port of the band-select FSM; a port without a line here stops the datasheet
    variable ports {
        clk     "clock to be counted, divided by RATIO inside the FSM"
        refclk  "reference clock, whose cycles time every step and window"
        rst_n   "reset, active low, which acts at once and is released through two flops on refclk, sets band to 8 and clears done and out_of_range"
        start   "a rising edge, passed through two flops on refclk, starts a search"
        target  "edge count that the target frequency gives over the full window"
        band    "band code to the VCO's band\[3:0\] pins"
        done    "high once the code has settled, until the next start"
        out_of_range "high with done when the search settled on code 0 or 15 and the target lies beyond that band's count"
    }
    variable settings {
        RATIO        "division of clk before counting (1 or even)"
        BOTH_EDGES   "count both edges (1) or rising edges only (0)"
        WINDOW       "full window, in reference cycles"
        SHORT        "window of the first SHORT_STEPS search steps"
        SHORT_STEPS  "search steps that use the short window"
        SETTLE       "cycles from a band change to the window"
        CLOSE        "cycles from the end of a window to its reading"
        WIDTH        "bits of target and of each count"
    }
}

proc sheet::fail {message} {
    return -code error -errorcode {HOPCOIL DATASHEET} $message
}

proc sheet::say {line} {
    puts $line
    flush stdout
}

# Format a figure to five significant digits without an exponent
proc sheet::figure {value} {
    if {abs($value) < 1e-5} {
        return 0
    }
    set digits [expr {4 - int(floor(log10(abs($value))))}]
    set digits [expr {max(0, min(6, $digits))}]
    return [format %.${digits}f $value]
}

# Write a figure with its unit as the text spells it
proc sheet::with_unit {value unit} {
    set unit [string map {um2 µm² um µm} $unit]
    if {$unit eq "" || $unit eq "%"} {
        return $value$unit
    }
    return "$value $unit"
}

# Write a simple reStructuredText table
proc sheet::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header {} {*}$rows] {
        if {$row eq {}} {
            lappend lines $rule
            continue
        }
        set cells {}
        set i 0
        foreach cell $row {
            if {$i == 0 && $cell eq ""} {
                fail "a table line has an empty first cell: $row"
            }
            lappend cells [format %-*s [lindex $widths $i] $cell]
            incr i
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

# Split the place of a figure into its corner, parameters and sample
proc sheet::place {where corners} {
    if {![regexp {^(\w+)((?: \w+=\S+)*)(?: sample (\d+))?$} $where -> corner params sample]} {
        return {}
    }
    if {$corner ni $corners} {
        return {}
    }
    set at {}
    foreach pair [regexp -all -inline {\w+=\S+} $params] {
        lassign [split $pair =] name value
        if {![hopcoil::finite $value]} {
            return {}
        }
        dict set at $name $value
    }
    return [dict create corner $corner at $at sample [expr {$sample eq "" ? 0 : $sample}]]
}

# List every combination of a row's parameters, each a dict of values as written
proc sheet::combinations {at} {
    set result [list {}]
    dict for {name values} $at {
        set next {}
        foreach partial $result {
            foreach value $values {
                lappend next [dict replace $partial $name $value]
            }
        }
        set result $next
    }
    return $result
}

# Test whether a figure's parameters equal a combination as numbers
proc sheet::same_at {found wanted} {
    if {[lsort [dict keys $found]] ne [lsort [dict keys $wanted]]} {
        return 0
    }
    dict for {name value} $wanted {
        if {[dict get $found $name] != $value} {
            return 0
        }
    }
    return 1
}

# Label a combination as the limits write it
proc sheet::at_label {combination} {
    return [join [lmap {name value} $combination {format %s=%s $name $value}] " "]
}

# Test whether a row's items hold one at a corner, combination and sample
proc sheet::has {items corner combination sample} {
    foreach item $items {
        if {[dict get $item corner] eq $corner && [dict get $item sample] == $sample
            && [same_at [dict get $item at] $combination]} {
            return 1
        }
    }
    return 0
}

# Gather each row's figures from values.csv and check that none is missing
#
# A binding row must have a figure at each corner and combination, and a
# row with samples at each sample. A stretch row may have none, which the
# datasheet prints as not measured.
proc sheet::gather {rows corners figures path} {
    variable cell_figures
    set names [lmap row $rows {dict get $row name}]
    foreach figure $figures {
        if {[dict get $figure row] ni $names} {
            fail "$path line [dict get $figure line] gives row [dict get $figure row], which the limits lack"
        }
        if {[dict get $figure netlist] ne "layout"} {
            fail "$path line [dict get $figure line] is on the [dict get $figure netlist] netlist, not after extraction"
        }
    }
    set gathered {}
    foreach row $rows {
        set name [dict get $row name]
        set own {}
        foreach figure $figures {
            if {[dict get $figure row] eq $name} {
                lappend own $figure
            }
        }
        set items {}
        if {[lindex [split [dict get $row figure] .] end] in $cell_figures} {
            if {[llength $own] > 1} {
                fail "$path gives [llength $own] figures of row $name, which has one"
            }
            foreach figure $own {
                lappend items [dict create corner "" at {} sample 0 where [dict get $figure where] value [dict get $figure value]]
            }
        } else {
            foreach figure $own {
                set found [place [dict get $figure where] $corners]
                if {$found eq ""} {
                    fail "$path line [dict get $figure line] places $name at '[dict get $figure where]', which is no corner of the limits"
                }
                lappend items [dict replace $found where [dict get $figure where] value [dict get $figure value]]
            }
            set want [expr {[llength [dict get $row corners]] ? [dict get $row corners] : $corners}]
            set expected 0
            foreach corner $want {
                foreach combination [combinations [dict get $row at]] {
                    for {set k [expr {[dict get $row samples] ? 1 : 0}]} {$k <= [dict get $row samples]} {incr k} {
                        incr expected
                        if {[llength $own] == 0 && [dict get $row stretch]} {
                            continue
                        }
                        if {![has $items $corner $combination $k]} {
                            set label [string trim "$corner [at_label $combination][expr {$k ? " sample $k" : ""}]"]
                            fail "$path has no figure of row $name at $label"
                        }
                    }
                }
            }
            if {[llength $own] > 0 && [llength $own] != $expected} {
                fail "$path gives [llength $own] figures of row $name, where the limits ask for $expected"
            }
        }
        if {[llength $items] == 0 && ![dict get $row stretch]} {
            fail "$path has no figure of row $name"
        }
        dict set gathered $name $items
    }
    return $gathered
}

# Give the margin of a figure to its bound, a share of the bound unless the bound is 0
proc sheet::margin {row value} {
    set bound [dict get $row bound]
    set room [expr {[dict get $row side] eq "max" ? $bound - $value : $value - $bound}]
    if {$bound == 0} {
        return $room
    }
    return [expr {$room / abs($bound)}]
}

# Mark the items of least margin in a row, every one of them on a tie
proc sheet::least {row items} {
    set smallest {}
    foreach item $items {
        set room [margin $row [dict get $item value]]
        if {$smallest eq "" || $room < $smallest} {
            set smallest $room
        }
    }
    return [lmap item $items {
        dict replace $item least [expr {[margin $row [dict get $item value]] == $smallest}]
    }]
}

# Pick the first item of least margin in a row
proc sheet::worst {row items} {
    foreach item [least $row $items] {
        if {[dict get $item least]} {
            return $item
        }
    }
}

# Write a margin as a share of the bound, or in the row's unit when the bound is 0
proc sheet::margin_text {row room} {
    if {[dict get $row bound] == 0} {
        set unit [expr {[dict get $row unit] eq "%" ? "points" : [dict get $row unit]}]
        set text [with_unit [figure $room] $unit]
    } else {
        set text "[format %.1f [expr {$room * 100}]]%"
    }
    if {$room < 0} {
        append text " (missed)"
    }
    return $text
}

# Write a row's limit in words
proc sheet::limit_text {row} {
    set words [expr {[dict get $row side] eq "max" ? "at most" : "at least"}]
    return "$words [with_unit [dict get $row bound] [dict get $row unit]]"
}

# Write the table of rows with a figure at each corner
proc sheet::rows_table {rows gathered corners} {
    set lines {}
    foreach row $rows {
        set items [dict get $gathered [dict get $row name]]
        if {[llength $items] == 0 || [dict get $row samples] || [dict get [lindex $items 0] corner] eq ""} {
            continue
        }
        set items [least $row $items]
        foreach combination [combinations [dict get $row at]] {
            set label [dict get $row name]
            if {[dict get $row stretch]} {
                append label " (stretch)"
            }
            if {[dict size $combination]} {
                append label ", [at_label $combination]"
            }
            set line [list $label [limit_text $row]]
            set own {}
            foreach corner $corners {
                set cell –
                foreach item $items {
                    if {[dict get $item corner] eq $corner && [same_at [dict get $item at] $combination]} {
                        set cell [figure [dict get $item value]]
                        if {[dict get $item least]} {
                            set cell "**$cell**"
                        }
                        lappend own $item
                    }
                }
                lappend line $cell
            }
            lappend line [margin_text $row [margin $row [dict get [worst $row $own] value]]]
            lappend lines $line
        }
    }
    return [table [list Row Limit {*}$corners "Least margin"] $lines]
}

# Write the rows of one figure for the whole cell
proc sheet::cell_table {rows gathered} {
    set lines {}
    foreach row $rows {
        set items [dict get $gathered [dict get $row name]]
        if {[llength $items] != 1 || [dict get [lindex $items 0] corner] ne ""} {
            continue
        }
        set value [dict get [lindex $items 0] value]
        lappend lines [list [dict get $row name] [limit_text $row] [with_unit [figure $value] [dict get $row unit]] \
            [margin_text $row [margin $row $value]]]
    }
    return [table {Row Limit Figure Margin} $lines]
}

# Name the stretch rows that the run did not measure
proc sheet::unmeasured {rows gathered} {
    set names {}
    foreach row $rows {
        if {[llength [dict get $gathered [dict get $row name]]] == 0} {
            lappend names "``[dict get $row name]`` ([limit_text $row])"
        }
    }
    if {[llength $names] == 0} {
        return "Every row has a figure in this run."
    }
    if {[llength $names] == 1} {
        return "The stretch row [lindex $names 0] has no figure in this run."
    }
    return "The stretch rows [join $names {, }] have no figure in this run."
}

# Find the one row whose figure is given, with or without samples
proc sheet::row_of {rows figure sampled} {
    set found {}
    foreach row $rows {
        if {[dict get $row figure] eq $figure && ([dict get $row samples] > 0) == $sampled} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        fail "the limits hold [llength $found] rows of $figure[expr {$sampled ? " with samples" : " without samples"}], not one"
    }
    return [lindex $found 0]
}

# Read every corner's tune table and check it against values.csv
proc sheet::tunes {run corners gathered rows sizes} {
    set low [row_of $rows tune.f_low_ghz 0]
    set high [row_of $rows tune.f_high_ghz 0]
    set ends [list [hopcoil::sizes::get $sizes vco vtune_low] [hopcoil::sizes::get $sizes vco vtune_high]]
    set tables {}
    foreach corner $corners {
        set path [file join $run spec tune $corner tune_states.txt]
        set states [runs::tune_table $path]
        set bands {}
        foreach state $states {
            lassign $state band vtune f
            set end [lsearch -exact -real $ends $vtune]
            if {$end < 0} {
                fail "$path holds vtune $vtune V, which is neither end of vtune in the size file ([join $ends { and }] V)"
            }
            if {[dict exists $bands $band $end]} {
                fail "$path gives band $band at $vtune V twice"
            }
            dict set bands $band $end $f
        }
        for {set band 0} {$band < 16} {incr band} {
            foreach end {0 1} {
                if {![dict exists $bands $band $end]} {
                    fail "$path has no state of band $band at [lindex $ends $end] V"
                }
            }
        }

        # Check the table against the run's band edges
        set fs [lmap state $states {lindex $state 2}]
        foreach row [list $low $high] f [list [tcl::mathfunc::min {*}$fs] [tcl::mathfunc::max {*}$fs]] {
            set value ""
            foreach item [dict get $gathered [dict get $row name]] {
                if {[dict get $item corner] eq $corner} {
                    set value [dict get $item value]
                }
            }
            if {$value eq ""} {
                fail "values.csv has no [dict get $row name] at $corner to hold $path against"
            }
            if {abs($f - $value) > 1e-4 * abs($value)} {
                fail "$path reaches $f GHz where values.csv gives [dict get $row name] $value GHz at $corner, so the two are from different runs"
            }
        }
        dict set tables $corner $bands
    }
    return $tables
}

# Read the cal runs' logs of every corner and target, and of every sample
proc sheet::cal_runs {run rows gathered} {
    set logs {}
    foreach sampled {0 1} {
        set row [row_of $rows cal.error_pct $sampled]
        foreach item [dict get $gathered [dict get $row name]] {
            set path [file join $run spec cal [runs::folder [dict get $item where]] command.log]
            set figures [runs::cal_log $path]
            if {abs([dict get $figures error_pct] - [dict get $item value]) > 1e-6 * max(1.0, abs([dict get $item value]))} {
                fail "$path gives error_pct [dict get $figures error_pct] where values.csv gives [dict get $item value], so the two are from different runs"
            }
            dict set logs [dict get $item where] [dict replace $figures row [dict get $row name] item $item]
        }
    }
    return $logs
}

# Check that the size file is the one of the run, by the tune bench's read-back of the spirals
proc sheet::same_spiral {run corner sizes} {
    set path [file join $run spec tune $corner command.log]
    set text [runs::slurp $path "the tune run's log"]
    set pattern {spiral geometry read back from [^\n]*: N (\d+), Z (\d+), outer (\S+) x (\S+) um, w (\S+) um, s (\S+) um}
    if {![regexp $pattern $text -> n z l1 l2 w s]} {
        fail "$path gives no spiral geometry read back from the layout"
    }
    foreach key {N Z L1 L2 w s} value [list $n $z $l1 $l2 $w $s] {
        set size [hopcoil::sizes::get $sizes spiral $key]
        if {abs($size - $value) > 0.005} {
            fail "the size file gives spiral($key) $size where the run read back $value from the layout ($path), so the size file is not the run's"
        }
    }
}

# Write the corners of the specification
proc sheet::corners_table {limits} {
    set lines {}
    foreach corner [hopcoil::corners::read $limits] {
        dict with corner {
            lappend lines [list $name $process "$res, $cap" "$temp °C" "$vdd V"]
        }
    }
    return [table {Corner Process "res, cap" Temperature vdd} $lines]
}

# Write the sizes of the spiral
proc sheet::spiral_table {sizes} {
    set get [list hopcoil::sizes::get $sizes spiral]
    set lines [list \
        [list "N, Z" "[{*}$get N], [{*}$get Z]"] \
        [list "outer size" "[{*}$get L1] µm × [{*}$get L2] µm"] \
        [list "w, s" "[{*}$get w] µm, [{*}$get s] µm"] \
        [list "centre-line length" "[{*}$get length] µm"] \
        [list "Ls (paper's model)" "[format %.3f [{*}$get ls_nh]] nH"] \
        [list "Rs at [format %.4g [expr {[{*}$get freq] / 1e9}]] GHz" "[format %.2f [{*}$get rs_ohm]] Ω"] \
        [list "Q" [format %.2f [{*}$get q]]] \
        [list "R_tank = Q ωLs" "[format %.0f [{*}$get r_tank_ohm]] Ω"]]
    return [table {Figure Value} $lines]
}

# Write the device sizes of the VCO
proc sheet::vco_table {sizes} {
    foreach key {pair_w pair_nf pair_l tail_w tail_nf tail_l mirror_w mirror_l bias_w bias_l bank_cap_w bank_cap_l
        bank_sw_w bank_sw_l bank_bias_w bank_bias_l vb_w vb_top_l vb_bottom_l bank_gate_w bank_gate_l0 bank_gate_l1
        bank_gate_l2 bank_gate_l3 var_w var_nf var_l clamp_w clamp_nf clamp_l fix_cap_w fix_cap_l buf_cap_w buf_cap_l
        buf_fb_w buf_fb_l buf1_wp buf1_wn buf2_wp buf2_wn buf_l gap_um} {
        set $key [hopcoil::sizes::get $sizes vco $key]
    }
    set ratio [expr {$tail_w / $mirror_w}]
    set lines [list \
        [list "pair M1, M2" "W $pair_w µm in $pair_nf fingers, L $pair_l µm"] \
        [list "tail M3, mirror M4" "W $tail_w µm in $tail_nf fingers and $mirror_w µm, L $tail_l µm, a ratio of [format %.4g $ratio]"] \
        [list "bias R1" "res_high_po $bias_w µm × $bias_l µm"] \
        [list "bank unit" "MIM $bank_cap_w µm × $bank_cap_l µm, switch $bank_sw_w µm × $bank_sw_l µm, 1, 2, 4, 8 units per bit"] \
        [list "bank bias" "res_xhigh_po $bank_bias_w µm × $bank_bias_l µm per bottom plate, divider $vb_w µm × $vb_top_l µm over $vb_bottom_l µm"] \
        [list "gate resistors" "res_xhigh_po $bank_gate_w µm × $bank_gate_l0, $bank_gate_l1, $bank_gate_l2 and $bank_gate_l3 µm for bits 0 to 3"] \
        [list "varactor M5, M6" "W $var_w µm in $var_nf fingers, L $var_l µm"] \
        [list "clamp M7, M8" "nfet_01v8_lvt, W $clamp_w µm in $clamp_nf fingers, L $clamp_l µm"] \
        [list "fixed MIMs C40, C41" "$fix_cap_w µm × $fix_cap_l µm each"] \
        [list "clock buffer" "MIM $buf_cap_w µm × $buf_cap_l µm, feedback $buf_fb_w µm × $buf_fb_l µm, inverters $buf1_wp/$buf1_wn µm and $buf2_wp/$buf2_wn µm, L $buf_l µm"] \
        [list "spiral gap" "$gap_um µm between the facing outer edges"]]
    return [table {Group Sizes} $lines]
}

# Run the spiral model with the substrate conductance halved and doubled
proc sheet::gsub_table {sizes_path} {
    set lines {}
    foreach scale {0.5 1 2} label {halved "as derived" doubled} {
        if {[catch {exec [file join $sheet::root bin hopcoil] model -sizes $sizes_path -gsub-scale $scale 2>@1} output]} {
            fail "bin/hopcoil model -gsub-scale $scale failed: $output"
        }
        set values {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)} $line -> name value]} {
                dict set values $name $value
            }
        }
        foreach name {rsi rp q} {
            if {![dict exists $values $name] || ![hopcoil::finite [dict get $values $name]]} {
                fail "bin/hopcoil model -gsub-scale $scale printed no number for $name: $output"
            }
        }
        lappend lines [list $label [format %.0f [dict get $values rsi]] [format %.0f [dict get $values rp]] \
            [format %.2f [dict get $values q]]]
    }
    return [table {Gsub "RSi (Ω)" "Rp (Ω)" Q} $lines]
}

# Read the defaults and ports of the band-select FSM from its Verilog
proc sheet::verilog {path} {
    set text [runs::slurp $path "the FSM's Verilog"]
    if {![regexp {module\s+band_select\s*#\s*\(([^()]*)\)\s*\(([^()]*)\);} $text -> params list]} {
        fail "$path holds no module band_select #(...) (...);"
    }
    set defaults {}
    foreach {-> name value} [regexp -all -inline {parameter\s+(\w+)\s*=\s*(\d+)} $params] {
        dict set defaults $name $value
    }
    set ports {}
    foreach line [split $list \n] {
        set line [string trim [regsub {//.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(input|output|inout)\s+(?:(?:wire|reg)\s+)?(?:\[([^\]:]+):([^\]]+)\]\s*)?(\w+)\s*,?$} $line -> direction high low name]} {
            fail "$path holds a port line that the datasheet cannot read: $line"
        }
        set width 1
        if {$high ne ""} {
            set bounds {}
            foreach bound [list $high $low] {
                set number [string map $defaults $bound]
                if {![regexp {^[\d\s+*/()-]+$} $number]} {
                    fail "$path gives the port $name a bound that the defaults do not make a number: $bound"
                }
                lappend bounds [expr $number]
            }
            set width [expr {abs([lindex $bounds 0] - [lindex $bounds 1]) + 1}]
        }
        lappend ports [list $name $direction $width]
    }
    return [dict create defaults $defaults ports $ports]
}

# Write the FSM's ports
proc sheet::ports_table {fsm} {
    variable ports
    set lines {}
    set names {}
    foreach port [dict get $fsm ports] {
        lassign $port name direction width
        if {![dict exists $ports $name]} {
            fail "the FSM has a port $name that the datasheet does not describe; add it to the ports of doc/datasheet.tcl"
        }
        lappend names $name
        lappend lines [list "``$name``" $direction $width [dict get $ports $name]]
    }
    foreach name [dict keys $ports] {
        if {$name ni $names} {
            fail "the datasheet describes a port $name that the FSM lacks; take it out of the ports of doc/datasheet.tcl"
        }
    }
    return [table {Port Direction Width Function} $lines]
}

# Write the FSM's two settings, and the values that the text quotes
proc sheet::fsm_settings {settings_path fsm} {
    variable settings
    set bench [hopcoil::cosim::settings $settings_path]
    set silicon [hopcoil::cosim::silicon $bench]
    set defaults [dict get $fsm defaults]
    set lines {}
    dict for {key meaning} $settings {
        if {![dict exists $defaults $key]} {
            fail "the FSM's Verilog has no default for $key"
        }
        if {[dict get $defaults $key] != [dict get $silicon $key]} {
            fail "the FSM's default $key = [dict get $defaults $key] is not the bench's setting scaled to silicon ([dict get $silicon $key])"
        }
        set cell [dict get $defaults $key]
        if {$key eq "RATIO"} {
            # Silicon takes the default division in its prescaler, so the FSM runs at ratio 1
            set cell "1 (behind the divide-by-$cell prescaler)"
        }
        lappend lines [list "``$key``" $meaning [dict get $bench $key] $cell]
    }
    lappend lines [list reference "rate of refclk" \
        "[format %.4g [expr {1e3 / [dict get $bench ref_period_ns]}]] MHz" \
        "[format %.4g [expr {1e3 / [dict get $silicon ref_period_ns]}]] MHz"]
    set values [dict create \
        BENCH_COUNT [hopcoil::cosim::target $bench 2.4e9] \
        SILICON_COUNT [hopcoil::cosim::target $silicon 2.4e9] \
        CYCLES [hopcoil::cosim::cycles $bench] \
        BENCH_SEARCH "[format %.4g [expr {[hopcoil::cosim::cycles $bench] * [dict get $bench ref_period_ns]}]] ns" \
        SILICON_SEARCH "[format %.3g [expr {[hopcoil::cosim::cycles $silicon] * [dict get $silicon ref_period_ns] / 1e3}]] µs"]
    return [list [table {Parameter Meaning "cal bench" silicon} $lines] $values]
}

# Write the settled code, offset and reach of each corner and target
proc sheet::codes_table {logs rows corners} {
    set row [row_of $rows cal.error_pct 0]
    set combinations [combinations [dict get $row at]]
    set lines {}
    foreach corner $corners {
        set line [list $corner]
        foreach combination $combinations {
            set cell –
            dict for {where figures} $logs {
                set item [dict get $figures item]
                if {[dict get $figures row] eq [dict get $row name] && [dict get $item corner] eq $corner
                    && [same_at [dict get $item at] $combination]} {
                    set cell [format "%d, %+.2f%%, %.2f%%" [dict get $figures code] [dict get $figures offset_pct] \
                        [dict get $figures reach_pct]]
                }
            }
            lappend line $cell
        }
        lappend lines $line
    }
    return [table [list Corner {*}[lmap combination $combinations {at_label $combination}]] $lines]
}

# Summarise the mismatch samples and count their codes
proc sheet::samples_text {logs rows gathered} {
    set row [row_of $rows cal.error_pct 1]
    set items [dict get $gathered [dict get $row name]]
    set worst [worst $row $items]
    set values [lmap item $items {dict get $item value}]
    set counts {}
    dict for {where figures} $logs {
        if {[dict get $figures row] eq [dict get $row name]} {
            dict incr counts [dict get $figures code]
        }
    }
    set codes [lmap {code number} [lsort -integer -stride 2 -index 0 $counts] {
        format "code %d in %d sample%s" $code $number [expr {$number == 1 ? "" : "s"}]
    }]
    if {[llength $codes] > 1} {
        set codes [list [join [lrange $codes 0 end-1] ", "] [lindex $codes end]]
    }
    set corner [dict get [lindex $items 0] corner]
    return [format "In the %d mismatch samples of ``%s`` at %s and %s, the error runs from %s%% to %s%% (sample %d) against a limit of %s, a margin of %s. The loop settled on %s." \
        [llength $items] [dict get $row name] $corner [at_label [dict get $row at]] \
        [figure [tcl::mathfunc::min {*}$values]] [figure [dict get $worst value]] [dict get $worst sample] \
        [limit_text $row] [margin_text $row [margin $row [dict get $worst value]]] [join $codes " and "]]
}

# Find the area row, and check the outline of the two spirals against it
proc sheet::area {rows gathered sizes} {
    set found {}
    foreach row $rows {
        if {[string match *.area_um2 [dict get $row figure]]} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        fail "the limits hold [llength $found] area rows, not one"
    }
    set value [dict get [lindex [dict get $gathered [dict get [lindex $found 0] name]] 0] value]
    set width [expr {2 * [hopcoil::sizes::get $sizes spiral L1] + [hopcoil::sizes::get $sizes vco gap_um]}]
    set height [hopcoil::sizes::get $sizes spiral L2]
    if {abs($width * $height - $value) > 1e-4 * $value} {
        fail "the run gives an area of $value um2, where the two spirals and their gap span $width x $height um"
    }
    return [dict create AREA [format %.0f $value] WIDTH [format %.2f $width] HEIGHT [format %.2f $height]]
}

# Name the run by the date of its figures and the commit of its checkout
proc sheet::label {run} {
    set date [clock format [file mtime [file join $run spec values.csv]] -format %Y-%m-%d -gmt 1]
    set checkout [file dirname [file dirname [file dirname [file normalize $run]]]]
    if {[catch {exec git -C $checkout rev-parse --short=7 HEAD 2>@1} commit]
        || [catch {exec git -C $checkout status --porcelain --untracked-files=no} dirty]} {
        return "the sign-off run of $date in $run"
    }
    if {$dirty ne ""} {
        return "the sign-off run of $date in $run, on commit $commit with changes"
    }
    return "the sign-off run of $date on commit $commit"
}

# Write the data and script of both plots, and draw them into temporary names
proc sheet::plots {work out label corners ends tables rows gathered} {
    variable plots
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on PATH, and it draws the datasheet's plots"
    }
    set low [row_of $rows tune.f_low_ghz 0]
    set high [row_of $rows tune.f_high_ghz 0]
    set cal [row_of $rows cal.error_pct 0]
    set mc [row_of $rows cal.error_pct 1]
    set colours {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf}

    # Write one block of both ends of every band for each corner
    set data {}
    foreach corner $corners {
        append data "# $corner: band, f at vtune [lindex $ends 0] V, f at vtune [lindex $ends 1] V\n"
        for {set band 0} {$band < 16} {incr band} {
            append data "$band [dict get $tables $corner $band 0] [dict get $tables $corner $band 1]\n"
        }
        append data \n\n
    }
    write [file join $work bands.dat] $data

    # Write the error at each target for each corner, each corner a little apart
    set data {}
    set i 0
    foreach corner $corners {
        append data "# $corner: target, error\n"
        foreach item [dict get $gathered [dict get $cal name]] {
            if {[dict get $item corner] eq $corner} {
                set target [lindex [dict values [dict get $item at]] 0]
                append data "[expr {$target + 0.006 * ($i - ([llength $corners] - 1) / 2.0)}] [dict get $item value]\n"
            }
        }
        append data \n\n
        incr i
    }
    write [file join $work cal.dat] $data
    set samples [dict get $gathered [dict get $mc name]]
    write [file join $work samples.dat] "[join [lmap item $samples {format "%d %s" [dict get $item sample] [dict get $item value]}] \n]\n"

    # Draw the bands of every corner, solid at the top of vtune and dashed at its foot
    set curves {}
    set i 0
    foreach corner $corners {
        set colour [lindex $colours [expr {$i % [llength $colours]}]]
        lappend curves "'[file join $work bands.dat]' index $i using 1:3 with linespoints lc rgb '$colour' dt 1 pt 7 ps 0.5 title '$corner'"
        lappend curves "'' index $i using 1:2 with linespoints lc rgb '$colour' dt 2 pt 7 ps 0.5 notitle"
        incr i
    }
    set script [list \
        "set terminal pngcairo size 800,500 font 'sans,9' noenhanced" \
        "set output '[file join $out [dict get $plots bands]].part.png'" \
        "set title \"Frequency of every band at vtune = [lindex $ends 1] V (solid) and [lindex $ends 0] V (dashed),\\nwith the [dict get $low name] and [dict get $high name] limits (dotted), from $label\"" \
        "set xlabel 'band code'" "set ylabel 'frequency (GHz)'" \
        "set xrange \[-0.5:15.5\]" "set xtics 0,1,15" "set grid" "set key outside right top" \
        "set arrow 1 from -0.5,[dict get $low bound] to 15.5,[dict get $low bound] nohead dt 3 lw 1.5 lc rgb 'black'" \
        "set arrow 2 from -0.5,[dict get $high bound] to 15.5,[dict get $high bound] nohead dt 3 lw 1.5 lc rgb 'black'" \
        "plot [join $curves {, }]" \
        "unset arrow" "set output"]

    # Draw the settled error over the targets, and over the samples beside it
    set curves {}
    set i 0
    foreach corner $corners {
        set colour [lindex $colours [expr {$i % [llength $colours]}]]
        lappend curves "'[file join $work cal.dat]' index $i using 1:2 with points lc rgb '$colour' pt 7 ps 1 title '$corner'"
        incr i
    }
    set targets [lindex [dict values [dict get $cal at]] 0]
    set first [tcl::mathfunc::min {*}$targets]
    set last [tcl::mathfunc::max {*}$targets]
    set where "[dict get [lindex $samples 0] corner] and [at_label [dict get $mc at]]"
    set bound [dict get $cal bound]
    lappend script \
        "set output '[file join $out [dict get $plots cal]].part.png'" \
        "set multiplot layout 1,2 title \"Settled frequency error of the band-select loop against its [dict get $cal bound]% row (dotted),\\nfrom $label\"" \
        "set title 'every corner and target'" "set xlabel 'target (GHz)'" "set ylabel 'error (%)'" \
        "set xrange \[[expr {$first - 0.05}]:[expr {$last + 0.05}]\]" "set xtics ([join $targets {, }])" \
        "set yrange \[0:[expr {1.1 * $bound}]\]" "set key inside right center" \
        "set arrow 1 from graph 0,first $bound to graph 1,first $bound nohead dt 3 lw 1.5 lc rgb 'black'" \
        "plot [join $curves {, }]" \
        "set title '[llength $samples] mismatch samples at $where'" "set xlabel 'sample'" \
        "set xrange \[0:[expr {[llength $samples] + 1}]\]" "set xtics auto" \
        "plot '[file join $work samples.dat]' using 1:2 with impulses lw 2 lc rgb '#1f77b4' notitle, '' using 1:2 with points pt 7 ps 0.7 lc rgb '#1f77b4' notitle" \
        "unset multiplot" "set output"
    write [file join $work plots.gp] "[join $script \n]\n"

    # Draw both plots and hold each to a PNG file
    if {[catch {exec gnuplot [file join $work plots.gp] 2>@1} output] || [string trim $output] ne ""} {
        fail "gnuplot failed or warned on [file join $work plots.gp]: $output"
    }
    foreach {kind name} $plots {
        set part [file join $out $name].part.png
        if {![file isfile $part]} {
            fail "gnuplot wrote no $part"
        }
        set channel [open $part rb]
        set magic [read $channel 8]
        close $channel
        if {$magic ne "\x89PNG\r\n\x1a\n"} {
            fail "gnuplot wrote $part, which is no PNG file"
        }
    }
}

proc sheet::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Fill the template's @NAME@ marks
proc sheet::fill {template values} {
    set text [runs::slurp $template "the datasheet's template"]
    foreach mark [lsort -unique [regexp -all -inline {@[A-Z_]+@} $text]] {
        if {![dict exists $values [string trim $mark @]]} {
            fail "$template holds the mark $mark, which the datasheet does not fill"
        }
    }
    dict for {name value} $values {
        if {[string first @$name@ $text] < 0} {
            fail "$template has no mark @$name@"
        }
    }
    return [string map [concat {*}[lmap {name value} $values {list @$name@ $value}]] $text]
}

# Make the datasheet and its plots from one sign-off run
proc sheet::make {options} {
    variable plots
    set run [dict get $options -run]
    set out [file normalize [dict get $options -out]]
    set work [file normalize [dict get $options -work]]
    set limits [dict get $options -limits]
    set values_path [file join $run spec values.csv]
    say "datasheet: reading the sign-off run in $run"
    set rows [runs::spec $limits]
    set corners [lmap corner [hopcoil::corners::read $limits] {dict get $corner name}]
    set gathered [gather $rows $corners [runs::values $values_path] $values_path]
    set label [dict get $options -label]
    if {$label eq ""} {
        set label [label $run]
    }
    set sizes [hopcoil::sizes::read [dict get $options -sizes]]
    set ends [list [hopcoil::sizes::get $sizes vco vtune_low] [hopcoil::sizes::get $sizes vco vtune_high]]
    same_spiral $run [lindex $corners 0] $sizes
    say "datasheet: reading the tune tables of [join $corners {, }]"
    set tables [tunes $run $corners $gathered $rows $sizes]
    say "datasheet: reading the cal runs' logs"
    set logs [cal_runs $run $rows $gathered]

    # Fill the template
    set fsm [verilog [dict get $options -verilog]]
    lassign [fsm_settings [dict get $options -settings] $fsm] settings cosim
    set values [dict create \
        RUN $label CORNERS [corners_table $limits] \
        VTUNE_LOW [lindex $ends 0] VTUNE_HIGH [lindex $ends 1] \
        VTUNE_CAL [hopcoil::sizes::get $sizes vco vtune_cal] \
        SPIRAL [spiral_table $sizes] VCO [vco_table $sizes] GSUB [gsub_table [dict get $options -sizes]] \
        ROWS [rows_table $rows $gathered $corners] CELL_ROWS [cell_table $rows $gathered] \
        UNMEASURED [unmeasured $rows $gathered] \
        CODES [codes_table $logs $rows $corners] SAMPLES [samples_text $logs $rows $gathered] \
        PORTS [ports_table $fsm] SETTINGS $settings]
    set values [dict merge $values $cosim [area $rows $gathered $sizes]]
    set text [fill [dict get $options -template] $values]

    # Draw the plots, then rename every file together
    file delete -force $work
    file mkdir $work $out
    say "datasheet: drawing the plots with gnuplot in $work"
    if {[catch {plots $work $out $label $corners $ends $tables $rows $gathered} message]} {
        foreach {kind name} $plots {
            file delete -force [file join $out $name].part.png
        }
        return -code error -errorcode {HOPCOIL DATASHEET} $message
    }
    set header ".. Written by doc/datasheet.tcl from doc/datasheet.rst.in and $label.\n.. Edit those and run make datasheet rather than this file.\n\n"
    write [file join $out datasheet.rst.part] $header$text
    foreach {kind name} $plots {
        file rename -force [file join $out $name].part.png [file join $out $name]
    }
    file rename -force [file join $out datasheet.rst.part] [file join $out datasheet.rst]
    say "datasheet: wrote [file join $out datasheet.rst] and [join [lmap {kind name} $plots {file join $out $name}] { and }] from $label"
}

# Read the options and run
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options $sheet::options
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: datasheet.tcl ?-option value ...? with options [join [dict keys $options] {, }]"
        exit 2
    }
    foreach {name value} $argv {
        if {![dict exists $options $name]} {
            puts stderr "datasheet: unknown option $name (known: [join [dict keys $options] {, }])"
            exit 2
        }
        dict set options $name $value
    }
    if {[catch {sheet::make $options} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
