# SPICE subcircuit of the spiral model

namespace eval hopcoil::netlist {
    namespace export spiral spiral_pair expand pair
}

proc hopcoil::netlist::fail {message} {
    return -code error -errorcode {HOPCOIL NETLIST} $message
}

# Write the equivalent circuit of the model as a subcircuit
#
# Ports are the two ends a and b and the substrate tie sub. Each end
# carries half the oxide and substrate branch, as the model splits them.
proc hopcoil::netlist::spiral {name elements} {
    set lines [list ".subckt $name a b sub"]
    lappend lines [format "Ls a mid %.6e" [dict get $elements ls]]
    lappend lines [format "Rs mid b %.6e" [dict get $elements rs]]
    lappend lines [format "Cs a b %.6e" [dict get $elements cs]]
    foreach end {a b} {
        lappend lines [format "Cox_$end $end ox_$end %.6e" [dict get $elements cox]]
        lappend lines [format "Csi_$end ox_$end sub %.6e" [dict get $elements csi]]
        lappend lines [format "Rsi_$end ox_$end sub %.6e" [dict get $elements rsi]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Read a SPICE number with its scale suffix
proc hopcoil::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> value suffix]} {
        return -code error -errorcode {HOPCOIL NETLIST} "netlist: '$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    if {$suffix ne ""} {
        return -code error -errorcode {HOPCOIL NETLIST} "netlist: '$text' has an unknown scale suffix"
    }
    return [expr {double($value)}]
}

# Replace the one met5 resistor of the spiral by a model instance
#
# The resistor must match the width and body length within 1%. No
# match, or more than one, is an error, so a wrong spiral never passes.
proc hopcoil::netlist::substitute {text w body model} {
    set lines [split $text \n]
    set matches {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^(r\S*)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_m5\s+(.*)$} $line -> name n1 n2 rest]} {
            set sizes {}
            foreach {- key value} [regexp -all -inline -nocase {\m(w|l)\s*=\s*(\S+)} $rest] {
                dict set sizes [string tolower $key] [hopcoil::spice_number $value]
            }
            if {[dict exists $sizes w] && [dict exists $sizes l]
                && abs([dict get $sizes w] / $w - 1.0) < 0.01 && abs([dict get $sizes l] / $body - 1.0) < 0.01} {
                lappend matches [list $index $name $n1 $n2 $line]
            }
        }
        incr index
    }
    set rule "sky130_fd_pr__res_generic_m5 with w within 1% of $w um and l within 1% of $body um"
    if {[llength $matches] != 1} {
        return -code error -errorcode {HOPCOIL NETLIST} \
            "netlist: found [llength $matches] resistors matching $rule, not exactly one"
    }
    lassign [lindex $matches 0] index name n1 n2 line
    set instance "X$name $n1 $n2 0 $model"
    lset lines $index $instance
    return [dict create text [join $lines \n] rule $rule replaced $line instance $instance]
}

# Write the coupled spiral pair
#
# ngspice couples only inductors that sit in the same subcircuit
# instance, so both models go into this one. k > 0 gives M > 0 for
# currents from a to b in both spirals.
proc hopcoil::netlist::spiral_pair {name elements k} {
    if {![hopcoil::finite $k] || abs($k) >= 1.0} {
        fail "netlist: the coupling factor k must be a number between -1 and 1, not '$k'"
    }
    set single [spiral single $elements]
    set lines [list ".subckt $name a_p b_p a_n b_n sub"]
    foreach side {p n} {
        foreach line [split $single \n] {
            if {$line eq "" || [string index $line 0] eq "."} {
                continue
            }
            if {[llength $line] != 4} {
                fail "netlist: the spiral model line '$line' is not NAME NODE NODE VALUE"
            }
            lassign $line element n1 n2 value
            set nodes [lmap node [list $n1 $n2] {expr {$node eq "sub" ? "sub" : "${node}_$side"}}]
            lappend lines "${element}_$side [join $nodes] $value"
        }
    }
    lappend lines [format "Kpair Ls_p Ls_n %.6g" $k]
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Join continuation lines
proc hopcoil::netlist::lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] ne "+"} {
            lappend result $line
            continue
        }
        # Skip comments and blank lines between the parts
        set at [expr {[llength $result] - 1}]
        while {$at >= 0 && ([string trim [lindex $result $at]] eq "" || [string index [string trimleft [lindex $result $at]] 0] eq "*")} {
            incr at -1
        }
        if {$at < 0} {
            fail "netlist: the continuation line '$line' continues nothing"
        }
        lset result $at "[lindex $result $at] [string trim [string range $line 1 end]]"
    }
    return $result
}

# Split an element line
#
# The last word before the first parameter is the model (or value).
# Parameter keys are lower-cased, since SPICE ignores case.
proc hopcoil::netlist::element {line} {
    set line [string trim $line]
    regsub {\s+[$;].*$} $line "" line
    set positional $line
    set rest ""
    if {[regexp -indices {\s[A-Za-z_]\w*\s*=} $line at]} {
        set positional [string range $line 0 [lindex $at 0]]
        set rest [string range $line [lindex $at 0] end]
    }
    set words [regexp -all -inline {\S+} $positional]
    set params {}
    foreach {- key value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*('[^']*'|"[^"]*"|\{[^\}]*\}|\S+)} $rest] {
        dict set params [string tolower $key] $value
    }
    return [dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
        model [string tolower [lindex $words end]] params $params rest [string trim $rest]]
}

# Fold a net piece
#
# signoff names the other pieces of a net NET__PIECE, so the net is
# what comes before the first double underscore.
proc hopcoil::netlist::net {name} {
    set name [string tolower $name]
    set at [string first __ $name]
    if {$at > 0} {
        set name [string range $name 0 [expr {$at - 1}]]
    }
    return $name
}

# Tell elements from cards
proc hopcoil::netlist::is_element {line} {
    set line [string trim $line]
    return [expr {$line ne "" && [string index $line 0] ni {* . $ ;}}]
}

# Find the subcircuits
proc hopcoil::netlist::subcircuits {lines} {
    set found {}
    set current ""
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            if {$current ne ""} {
                fail "netlist: .subckt [lindex $words 1] opens inside $current, which nested definitions do not allow here"
            }
            set current [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                set word
            }]
            dict set found $current [dict create ports $ports first $index last -1]
        } elseif {[lindex $words 0] eq ".ends"} {
            if {$current eq ""} {
                fail "netlist: .ends on line [expr {$index + 1}] closes no subcircuit"
            }
            dict set found $current last $index
            set current ""
        }
        incr index
    }
    if {$current ne ""} {
        fail "netlist: subcircuit $current has no .ends"
    }
    return $found
}

# Expand spiral instances
#
# This makes a hierarchical schematic netlist look like a flat
# extraction. The spiral subcircuit must hold that resistor alone, so
# that nothing of it is lost.
proc hopcoil::netlist::expand {text {spiral hopcoil_spiral}} {
    set spiral [string tolower $spiral]
    set lines [lines $text]
    set cells [subcircuits $lines]

    # Find the instances outside the spiral's own definition
    set inside {-1 -1}
    if {[dict exists $cells $spiral]} {
        set inside [list [dict get $cells $spiral first] [dict get $cells $spiral last]]
    }
    set instances {}
    set index 0
    foreach line $lines {
        if {[is_element $line] && [string match -nocase x* [string trim $line]]
            && ($index < [lindex $inside 0] || $index > [lindex $inside 1])} {
            set parts [element $line]
            if {[dict get $parts model] eq $spiral} {
                lappend instances $index
            }
        }
        incr index
    }
    if {[llength $instances] == 0} {
        return [dict create text [join $lines \n] expanded {}]
    }

    # Read the one resistor of the spiral
    if {![dict exists $cells $spiral]} {
        fail "netlist: [lindex $lines [lindex $instances 0]] instantiates $spiral, which the netlist does not define"
    }
    set ports [dict get $cells $spiral ports]
    set body {}
    for {set index [expr {[lindex $inside 0] + 1}]} {$index < [lindex $inside 1]} {incr index} {
        if {[is_element [lindex $lines $index]]} {
            lappend body [lindex $lines $index]
        }
    }
    set resistor [element [lindex $body 0]]
    if {[llength $body] != 1 || [dict get $resistor model] ne "sky130_fd_pr__res_generic_m5"
        || ![string match -nocase r* [dict get $resistor name]] || [llength $ports] != 2
        || [lsort [string tolower [dict get $resistor nodes]]] ne [lsort $ports]} {
        fail "netlist: $spiral must hold one sky130_fd_pr__res_generic_m5 between its two ports to be expanded, but holds [llength $body] elements ([join $body {; }]) with ports [join $ports { }]"
    }

    # Put the resistor between each instance's nets
    set expanded {}
    foreach index $instances {
        set parts [element [lindex $lines $index]]
        if {[llength [dict get $parts nodes]] != 2 || [dict size [dict get $parts params]] > 0} {
            fail "netlist: the spiral instance '[lindex $lines $index]' must have two nets and no parameters"
        }
        set map [dict create {*}[concat {*}[lmap port $ports node [dict get $parts nodes] {list $port $node}]]]
        set nodes [lmap node [dict get $resistor nodes] {dict get $map [string tolower $node]}]
        set line "[dict get $resistor name]_[dict get $parts name] [join $nodes] sky130_fd_pr__res_generic_m5 [dict get $resistor rest]"
        lappend expanded [list [lindex $lines $index] $line]
        lset lines $index $line
    }
    return [dict create text [join $lines \n] expanded $expanded]
}

# Find the scale factor of extracted wire resistance
#
# Magic writes wire resistance at the nominal sheet resistance and 27 C.
# Met5's sheet resistance and temperature coefficients stand for every
# wire, because the extraction does not say which layer a wire is on.
proc hopcoil::netlist::wire_factor {stack res temp} {
    if {$res ni {nom high low}} {
        fail "netlist: the res corner '$res' is not nom, high or low"
    }
    if {![hopcoil::finite $temp]} {
        fail "netlist: the temperature '$temp' is not a number"
    }
    set sheet [dict get $stack res $res m5_sheet_ohm]
    set nominal [dict get $stack res nom m5_sheet_ohm]
    set tc1 [dict get $stack tc tc1]
    set tc2 [dict get $stack tc tc2]
    set tref [dict get $stack tc tref]
    set hot [expr {1.0 + $tc1 * ($temp - $tref) + $tc2 * ($temp - $tref) ** 2}]
    set room [expr {1.0 + $tc1 * (27.0 - $tref) + $tc2 * (27.0 - $tref) ** 2}]
    set factor [expr {$sheet / $nominal * $hot / $room}]
    return [dict create factor $factor sheet $sheet nominal $nominal rho [expr {$hot / $room}] res $res temp $temp]
}

# Read the value of a plain R or C element
proc hopcoil::netlist::plain_value {parts line} {
    if {[llength [dict get $parts nodes]] != 2 || [dict size [dict get $parts params]] > 0
        || [catch {hopcoil::spice_number [dict get $parts model]} value]} {
        fail "netlist: '[string trim $line]' is not NAME NODE NODE VALUE"
    }
    return $value
}

# Sort one element of the cell
#
# Kinds are capacitor, tie (signoff's float tie Rfloat*), wire (a plain
# resistor of Magic's), fixed (signoff's Rsubstrate, and its Rtie and
# Rlabel that join ports and labels) and device.
proc hopcoil::netlist::kind {parts line} {
    set name [string tolower [dict get $parts name]]
    set model [dict get $parts model]
    switch -- [string index $name 0] {
        c {
            plain_value $parts $line
            return capacitor
        }
        r {
            if {[string match sky130_fd_pr__* $model]} {
                if {[llength [dict get $parts nodes]] != 2} {
                    fail "netlist: the resistor '[string trim $line]' does not have two nodes"
                }
                return device
            }
            plain_value $parts $line
            if {[string match rfloat* $name]} {
                if {"0" ni [dict get $parts nodes]} {
                    fail "netlist: the float tie '[string trim $line]' does not end on node 0"
                }
                return tie
            }
            if {$name eq "rsubstrate" || [string match rtie* $name] || [string match rlabel* $name]} {
                return fixed
            }
            return wire
        }
    }
    return device
}

# Find the body nets of one side
#
# A body net carries nothing but capacitors and float ties and couples
# by a capacitor to the tank net. Nets are folded over their pieces.
proc hopcoil::netlist::body_nets {entries ports tank} {
    set busy [dict create 0 1 gnd 1]
    foreach port $ports {
        dict set busy [net $port] 1
    }
    set coupled {}
    foreach entry $entries {
        set nets [lmap node [dict get $entry parts nodes] {net $node}]
        if {[dict get $entry kind] ni {capacitor tie}} {
            foreach one $nets {
                dict set busy $one 1
            }
        } elseif {[dict get $entry kind] eq "capacitor"} {
            lassign $nets a b
            dict lappend coupled $a $b
            dict lappend coupled $b $a
        }
    }
    set found {}
    dict for {one others} $coupled {
        if {![dict exists $busy $one] && $one ne $tank && $tank in $others} {
            lappend found $one
        }
    }
    return [lsort $found]
}

# Find a node's group
proc hopcoil::netlist::root {groupsVar node} {
    upvar $groupsVar groups
    if {![dict exists $groups $node]} {
        dict set groups $node $node
    }
    while {[dict get $groups $node] ne $node} {
        set node [dict get $groups $node]
    }
    return $node
}

# Put two nodes in one group
proc hopcoil::netlist::link {groupsVar a b} {
    upvar $groupsVar groups
    set a [root groups $a]
    set b [root groups $b]
    if {$a ne $b} {
        dict set groups $b $a
    }
}

# Group the nodes that DC paths join
#
# Returns each node of the subcircuit with its group. Float ties do not
# count, since they hide opens, and neither do capacitors, current
# sources and gates. A MOS joins drain, source and body, a kit resistor
# instance its two ends, and an own subcircuit the ports that meet
# inside it. The kit's poly resistor models tie their body terminal to
# the ends through capacitors alone, so the body is no path.
proc hopcoil::netlist::dc_groups {lines cells name {within {}}} {
    set groups {}
    foreach port [dict get $cells $name ports] {
        root groups $port
    }
    for {set index [expr {[dict get $cells $name first] + 1}]} {$index < [dict get $cells $name last]} {incr index} {
        set line [lindex $lines $index]
        if {![is_element $line]} {
            continue
        }
        set parts [element $line]
        set nodes [lmap node [dict get $parts nodes] {
            set node [string tolower $node]
            expr {$node eq "gnd" ? "0" : $node}
        }]
        set model [dict get $parts model]
        set letter [string tolower [string index [dict get $parts name] 0]]

        # Take no nodes from K, which names two inductors
        if {$letter eq "k"} {
            continue
        }
        foreach node $nodes {
            root groups $node
        }
        if {$letter in {r l v} && [llength $nodes] != 2} {
            fail "netlist: '[string trim $line]' does not have two nodes"
        }
        switch -- $letter {
            r {
                if {![string match -nocase rfloat* [dict get $parts name]]} {
                    link groups {*}$nodes
                }
            }
            l - v {
                link groups {*}$nodes
            }
            c - i {}
            x {
                if {[regexp {^sky130_fd_pr__(?:special_)?[np]fet_} $model]} {
                    if {[llength $nodes] != 4} {
                        fail "netlist: the MOS device '[string trim $line]' does not have four nets"
                    }
                    lassign $nodes drain gate source body
                    link groups $drain $source
                    link groups $drain $body
                } elseif {[string match sky130_fd_pr__res_* $model]} {
                    if {[llength $nodes] < 2} {
                        fail "netlist: the resistor '[string trim $line]' has fewer than two nets"
                    }
                    link groups {*}[lrange $nodes 0 1]
                } elseif {[string match sky130_fd_pr__cap_mim_* $model]} {
                } elseif {[dict exists $cells $model]} {
                    if {$model in $within || $model eq $name} {
                        fail "netlist: subcircuit $model instantiates itself"
                    }
                    set ports [dict get $cells $model ports]
                    if {[llength $ports] != [llength $nodes]} {
                        fail "netlist: '[string trim $line]' gives [llength $nodes] nets to $model, which has [llength $ports] ports"
                    }
                    set inner [dc_groups $lines $cells $model [linsert $within end $name]]
                    set ground [expr {[dict exists $inner 0] ? [root inner 0] : ""}]
                    set met {}
                    foreach port $ports node $nodes {
                        set group [root inner $port]
                        if {$group eq $ground} {
                            link groups $node 0
                        } elseif {[dict exists $met $group]} {
                            link groups $node [dict get $met $group]
                        } else {
                            dict set met $group $node
                        }
                    }
                } else {
                    fail "netlist: the DC path check knows no device $model in '[string trim $line]'"
                }
            }
            default {
                fail "netlist: the DC path check knows no element of the kind of '[string trim $line]'"
            }
        }
    }

    # Require a path from every inner node to a port or ground
    if {[llength $within] > 0} {
        set stranded [stranded $groups [list {*}[dict get $cells $name ports] 0]]
        if {[llength $stranded] > 0} {
            fail "netlist: the nodes [join $stranded {, }] inside $name have no DC path to its ports or ground"
        }
    }
    return $groups
}

# List the nodes without a DC path to an anchor
proc hopcoil::netlist::stranded {groups anchors} {
    set good {}
    foreach anchor $anchors {
        if {[dict exists $groups $anchor]} {
            dict set good [root groups $anchor] 1
        }
    }
    set found {}
    foreach node [lsort [dict keys $groups]] {
        if {![dict exists $good [root groups $node]]} {
            lappend found $node
        }
    }
    return $found
}

# Substitute the spiral pair
#
# Side p runs from vdd to outp and side n from vdd to outn, with nets
# folded over the pieces of an extraction. Each side must match exactly
# one met5 resistor of the drawn width and body length within 1%. The
# end on vdd becomes a, the outer end of the model. A netlist that
# defines no hopcoil_spiral subcircuit is an extraction, which must hold
# one body net for each spiral. Wire resistors are scaled by scale, and
# every node must then have a DC path to a port in driven or to ground.
proc hopcoil::netlist::pair {text cell w body k elements scale driven {name hopcoil_spiral_pair}} {
    set cell [string tolower $cell]
    if {![hopcoil::finite $scale] || $scale <= 0} {
        fail "netlist: the wire scale factor must be a positive number, not '$scale'"
    }
    set expansion [expand $text]
    set lines [split [dict get $expansion text] \n]
    set cells [subcircuits $lines]
    if {![dict exists $cells $cell]} {
        fail "netlist: the netlist defines no subcircuit $cell"
    }
    set extraction [expr {![dict exists $cells hopcoil_spiral]}]
    set ports [dict get $cells $cell ports]
    foreach port [list vss {*}$driven] {
        if {[string tolower $port] ni $ports} {
            fail "netlist: $cell has no port $port"
        }
    }
    set rule "sky130_fd_pr__res_generic_m5 in $cell with W within 1% of [format %.6g $w] um, L within 1% of [format %.6g $body] um and m of 1, from vdd to outp (side p) and from vdd to outn (side n), nets folded over NET__* pieces"

    # Sort the elements of the cell
    set entries {}
    for {set index [expr {[dict get $cells $cell first] + 1}]} {$index < [dict get $cells $cell last]} {incr index} {
        set line [lindex $lines $index]
        if {[is_element $line]} {
            set parts [element $line]
            lappend entries [dict create index $index parts $parts kind [kind $parts $line] line [string trim $line]]
        }
    }

    # Sort the met5 resistors of the cell by side
    set seen {}
    set stray {}
    set sides [dict create p {} n {}]
    foreach entry $entries {
        set parts [dict get $entry parts]
        if {[dict get $parts model] ne "sky130_fd_pr__res_generic_m5"} {
            continue
        }
        set line [dict get $entry line]
        lappend seen $line
        set params [dict get $parts params]
        if {![dict exists $params w] || ![dict exists $params l]} {
            continue
        }
        set found_w [hopcoil::spice_number [dict get $params w]]
        set found_l [hopcoil::spice_number [dict get $params l]]
        set count 1.0
        foreach key {m mult} {
            if {[dict exists $params $key]} {
                set count [expr {$count * [hopcoil::spice_number [dict get $params $key]]}]
            }
        }
        if {abs($found_w / $w - 1.0) >= 0.01 || abs($found_l / $body - 1.0) >= 0.01 || $count != 1.0} {
            continue
        }
        lassign [dict get $parts nodes] n1 n2
        set placed 0
        foreach {side tank} {p outp n outn} {
            foreach {a b} [list $n1 $n2 $n2 $n1] {
                if {[net $a] eq "vdd" && [net $b] eq $tank} {
                    dict lappend sides $side [list [dict get $entry index] $a $b $line]
                    set placed 1
                }
            }
        }
        if {!$placed} {
            lappend stray $line
        }
    }

    # Require one match on each side and none elsewhere
    set shown [expr {[llength $seen] ? [join $seen {; }] : "none"}]
    foreach side {p n} {
        set matches [dict get $sides $side]
        if {[llength $matches] > 1} {
            fail "netlist: side $side matched [llength $matches] resistors, not one, by the rule $rule: [join [lmap match $matches {lindex $match 3}] {; }]"
        }
        if {[llength $matches] == 0} {
            fail "netlist: side $side matched no resistor by the rule $rule; the met5 resistors of $cell are: $shown"
        }
    }
    if {[llength $stray] > 0} {
        fail "netlist: [llength $stray] resistors of the spiral's size lie on neither side by the rule $rule, so a spiral would stay a resistor: [join $stray {; }]"
    }
    lassign [lindex [dict get $sides p] 0] index_p a_p b_p line_p
    lassign [lindex [dict get $sides n] 0] index_n a_n b_n line_n

    # Find each spiral's body net
    set body_rule "a net that carries nothing but capacitors and float ties (Rfloat*) and couples by a capacitor to the spiral's tank net, folded over NET__* pieces"
    set bodies {}
    set taken {}
    foreach side {p n} b [list $b_p $b_n] {
        set tank [net $b]
        set found [body_nets $entries $ports $tank]
        if {[llength $found] > 1} {
            fail "netlist: side $side has [llength $found] body nets by the rule $body_rule, not one: [join $found {, }] couple to $tank"
        }
        if {[llength $found] == 0 && $extraction} {
            fail "netlist: side $side has no body net by the rule $body_rule, which an extraction (a netlist without a hopcoil_spiral subcircuit) must hold; no such net couples to $tank"
        }
        if {[llength $found] == 1 && [lindex $found 0] in $taken} {
            fail "netlist: [lindex $found 0] is the body net of both sides by the rule $body_rule"
        }
        lappend taken {*}$found
        dict set bodies $side [dict create net [lindex $found 0] capacitors {} farads 0.0 ties {}]
    }

    # Delete the capacitors and float ties of each body net
    set deleted {}
    foreach side {p n} {
        set one [dict get $bodies $side net]
        if {$one eq ""} {
            continue
        }
        foreach entry $entries {
            set index [dict get $entry index]
            set kind [dict get $entry kind]
            if {$kind ni {capacitor tie} || [dict exists $deleted $index]
                || $one ni [lmap node [dict get $entry parts nodes] {net $node}]} {
                continue
            }
            dict set deleted $index 1
            set label [dict get $entry parts name]
            if {$kind eq "tie"} {
                dict with bodies $side {
                    lappend ties $label
                }
            } else {
                set value [plain_value [dict get $entry parts] [dict get $entry line]]
                dict with bodies $side {
                    lappend capacitors $label
                    set farads [expr {$farads + $value}]
                }
            }
        }
    }

    # Scale the wire resistors
    set replaced {}
    set scaled {}
    foreach entry $entries {
        if {[dict get $entry kind] ne "wire"} {
            continue
        }
        set parts [dict get $entry parts]
        set value [plain_value $parts [dict get $entry line]]
        dict set replaced [dict get $entry index] [format "%s %s %.6g" [dict get $parts name] \
            [join [dict get $parts nodes]] [expr {$value * $scale}]]
        lappend scaled [dict get $parts name]
    }

    # Put the pair in place of side p and drop side n
    set instance "Xspiral_pair $a_p $b_p $a_n $b_n vss $name"
    dict set replaced $index_p $instance
    dict set deleted $index_n 1
    set result {}
    set index 0
    foreach line $lines {
        if {[dict exists $replaced $index]} {
            lappend result [dict get $replaced $index]
        } elseif {![dict exists $deleted $index]} {
            lappend result $line
        }
        incr index
    }
    set definition [spiral_pair $name $elements $k]
    set end [lsearch -regexp $result {^\s*\.(?:end|END)\s*$}]
    if {$end < 0} {
        lappend result {*}[split [string trimright $definition \n] \n]
    } else {
        set result [linsert $result $end {*}[split [string trimright $definition \n] \n]]
    }

    # Require a DC path from every node
    set groups [dc_groups $result [subcircuits $result] $cell]
    set anchors [list 0 {*}[lmap port $driven {string tolower $port}]]
    set stranded [stranded $groups $anchors]
    if {[llength $stranded] > 0} {
        fail "netlist: [llength $stranded] nodes of $cell have no DC path to a driven port ([join $driven {, }]) or ground once the spirals are substituted, with float ties (Rfloat*) left out: [join $stranded {, }]"
    }
    return [dict create text [join $result \n]\n rule $rule replaced_p $line_p replaced_n $line_n \
        instance $instance definition $definition expanded [dict get $expansion expanded] \
        extraction $extraction body_rule $body_rule bodies $bodies scaled $scaled scale $scale \
        nodes [dict size $groups]]
}

# Sum the wiring capacitance on one tank node of a cell
#
# Every capacitor with one end on the node counts, by the net at its
# other end; a capacitor to the other tank node counts twice, since the
# two nodes swing in opposite phase. Nets are folded over their pieces.
# Returns the total in F and the sum to each net.
proc hopcoil::netlist::node_wiring {text cell node other} {
    set cell [string tolower $cell]
    set node [string tolower $node]
    set other [string tolower $other]
    set lines [lines $text]
    set cells [subcircuits $lines]
    if {![dict exists $cells $cell]} {
        fail "netlist: the netlist defines no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    foreach port [list $node $other] {
        if {$port ni $ports} {
            fail "netlist: $cell has no port $port"
        }
    }

    # Add each capacitor that touches the node
    set total 0.0
    set by {}
    set seen 0
    for {set index [expr {[dict get $cells $cell first] + 1}]} {$index < [dict get $cells $cell last]} {incr index} {
        set line [lindex $lines $index]
        if {![is_element $line] || [string tolower [string index [string trim $line] 0]] ne "c"} {
            continue
        }
        set parts [element $line]
        set value [plain_value $parts $line]
        lassign [lmap n [dict get $parts nodes] {net $n}] a b
        if {$a eq $node && $b ne $node} {
            set far $b
        } elseif {$b eq $node && $a ne $node} {
            set far $a
        } else {
            continue
        }
        incr seen
        set weight [expr {$far eq $other ? 2.0 : 1.0}]
        dict incr by $far 0
        dict set by $far [expr {[dict get $by $far] + $weight * $value}]
        set total [expr {$total + $weight * $value}]
    }
    if {$seen == 0} {
        fail "netlist: no capacitor of $cell touches $node, so its wiring can't be read"
    }
    return [dict create total $total by $by count $seen]
}
