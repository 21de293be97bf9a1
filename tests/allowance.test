# Layout allowances of the tank sizing against the built top cell

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vco.tcl]

set folder [scratch allowance]
set options $hopcoil::tank::defaults
set built [hopcoil::sizes::read [file join $root build sizes.tcl]]

# Extract the top cell as signoff does for its benches
puts "allowance: signoff extract of hopcoil_vco"
set status [catch {exec signoff extract [file join $root signoff hopcoil.toml] hopcoil_vco 2>@1} output]
puts "allowance: signoff extract ended with status $status"
if {$status} {
    puts $output
}
set extracted [file join $root build extracted hopcoil_vco.spice]

# Substitute the spirals at ss_hot as the benches do
proc substituted {} {
    set dir [file join $::folder ss_hot]
    file mkdir $dir
    foreach {name value} [list SIGNOFF_NETLIST $::extracted SIGNOFF_HEADER [file join $dir header.spice] \
        SIGNOFF_DIR $dir SIGNOFF_CORNER ss_hot SIGNOFF_TEMP 125 SIGNOFF_VDD 1.8 SIGNOFF_RES high SIGNOFF_CAP high \
        HOPCOIL_SIZES [file join $::root build sizes.tcl] HOPCOIL_SPIRAL gds] {
        set ::env($name) $value
    }
    set settings [vcobench::settings]
    set sizes [vcobench::sizes $settings]
    set spiral [vcobench::spiral $settings $sizes]
    set swap [vcobench::cells $settings $sizes $spiral]
    return [dict create text [dict get $swap text] stack [dict get $spiral stack]]
}
set swap [substituted]

# Sum the wiring on one node by hand from plain lines
proc hand {lines} {
    hopcoil::netlist::node_wiring ".subckt cell outp outn vss\n[join $lines \n]\n.ends cell\n" cell outp outn
}

test allowance-wiring-hand "caps to vss and a piece of tail count once, the other tank node twice" -body {
    set sum [hand {"C1 outp vss 10f" "C2 outp__3 tail 4f" "C3 outn outp 5f" "C4 vss outn 7f" "R1 outp vss 1k"}]
    list [format %.4g [expr {[dict get $sum total] * 1e15}]] [dict get $sum count] \
        [format %.4g [expr {[dict get $sum by outn] * 1e15}]]
} -result {24 3 10}
test allowance-wiring-none "a node that no capacitor touches fails" -body {
    hand {"C1 outn vss 10f"}
} -returnCodes error -match glob -result {*no capacitor of cell touches outp*}
test allowance-wiring-garbled "a capacitor without a value fails" -body {
    hand {"C1 outp vss"}
} -returnCodes error -match glob -result {*is not NAME NODE NODE VALUE*}
test allowance-wiring-no-port "a node that is no port of the cell fails" -body {
    hopcoil::netlist::node_wiring ".subckt cell outp vss\nC1 outp vss 1f\n.ends cell\n" cell outp outn
} -returnCodes error -match glob -result {*has no port outn*}

# Read the extracted wiring of both tank nodes
set wiring {}
foreach {node other} {outp outn outn outp} {
    set sum [hopcoil::netlist::node_wiring [dict get $swap text] hopcoil_vco $node $other]
    dict set wiring $node [dict get $sum total]
    set parts [lmap {net value} [lsort -stride 2 -index 1 -real -decreasing [dict get $sum by]] {format "%s %.2f" $net [expr {$value * 1e15}]}]
    puts [format "allowance: %s carries %.2f fF of wiring over %d capacitors at ss_hot (fF by net: %s)" \
        $node [expr {[dict get $sum total] * 1e15}] [dict get $sum count] [join [lrange $parts 0 7] {, }]]
}

foreach node {outp outn} {
    test allowance-wiring-$node "the -wire-cap allowance covers the extracted wiring on $node" -body {
        hopcoil::tank::allowance_breaches $options [dict get $wiring $node] 0.0 1.0
    } -result {}
    test allowance-wiring-$node-past "an allowance 0.5% under the extracted wiring on $node is breached" -body {
        set tight [dict replace $options -wire-cap [expr {[dict get $wiring $node] * 0.995}]]
        llength [hopcoil::tank::allowance_breaches $tight [dict get $wiring $node] 0.0 1.0]
    } -result 1
}

test allowance-body-deleted "no capacitor of the substituted cell ends on a spiral's body net" -body {
    regexp -nocase -line {^C\S*\s+\S*net_[0-9_]+_m5\S*\s} [dict get $swap text]
} -result 0

# Bound the lead resistance by hand from the drawn path
#
# The extraction holds no wire resistance, since signoff extracts this
# cell for capacitance only, so the lead is summed by hand: the met4
# underpass from the inner via to the spiral's edge and the lead on to
# the core's axis, past the pair's terminal, all taken as met4 alone
# although met5 runs beside it over the gap, which bounds the resistance
# from above. The via4 array at the inner end is left out.
set stack [dict get $swap stack]
set wire [hopcoil::netlist::wire_factor $stack high 125]
set sheet [expr {[dict get $stack res high m4_sheet_ohm] * [dict get $wire rho]}]
set w [dict get $built spiral w]
set start [expr {[dict get $built spiral inner_x] - $w / 2.0}]
set length [expr {[dict get $built spiral L1] + [dict get $built vco gap_um] / 2.0 - $start}]
set lead [expr {$length / $w * $sheet}]
puts [format "allowance: lead path %.2f um of met4 at %.4g um wide, %.4g ohm a square at ss_hot, %.4g ohm in all" $length $w $sheet $lead]

# Count the wire resistors of the substituted cell
proc wires {text} {
    set lines [hopcoil::netlist::lines $text]
    set cell [dict get [hopcoil::netlist::subcircuits $lines] hopcoil_vco]
    set count 0
    foreach line [lrange $lines [dict get $cell first]+1 [dict get $cell last]-1] {
        if {[hopcoil::netlist::is_element $line]
            && [hopcoil::netlist::kind [hopcoil::netlist::element $line] $line] eq "wire"} {
            incr count
        }
    }
    return $count
}

test allowance-lead-unextracted "the substituted extraction holds no wire resistor, so the hand sum stands in for the lead" -body {
    wires [dict get $swap text]
} -result 0
test allowance-lead "the -lead-ohm allowance at ss_hot covers the hand sum of the lead" -body {
    hopcoil::tank::allowance_breaches $options 0.0 $lead [dict get $wire factor]
} -result {}
test allowance-lead-past "an allowance 0.5% under the lead is breached" -body {
    set tight [dict replace $options -lead-ohm [expr {$lead / [dict get $wire factor] * 0.995}]]
    llength [hopcoil::tank::allowance_breaches $tight 0.0 $lead [dict get $wire factor]]
} -result 1
test allowance-garbled "a garbled allowance fails" -body {
    hopcoil::tank::allowance_breaches [dict replace $options -wire-cap lots] 1e-15 0.0 1.0
} -returnCodes error -match glob -result {*-wire-cap must be a number*}
test allowance-negative "a negative lead fails" -body {
    hopcoil::tank::allowance_breaches $options 1e-15 -0.1 1.0
} -returnCodes error -match glob -result {*lead must be a number of 0 or more*}

cleanupTests
