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

# Substitute the spiral pair
#
# Side p runs from vdd to outp and side n from vdd to outn, with nets
# folded over the pieces of an extraction. Each side must match exactly
# one met5 resistor of the drawn width and body length within 1%. The
# end on vdd becomes a, the outer end of the model.
proc hopcoil::netlist::pair {text cell w body k elements {name hopcoil_spiral_pair}} {
    set cell [string tolower $cell]
    set expansion [expand $text]
    set lines [split [dict get $expansion text] \n]
    set cells [subcircuits $lines]
    if {![dict exists $cells $cell]} {
        fail "netlist: the netlist defines no subcircuit $cell"
    }
    set rule "sky130_fd_pr__res_generic_m5 in $cell with W within 1% of [format %.6g $w] um, L within 1% of [format %.6g $body] um and m of 1, from vdd to outp (side p) and from vdd to outn (side n), nets folded over NET__* pieces"

    # Sort the met5 resistors of the cell by side
    set seen {}
    set sides [dict create p {} n {}]
    for {set index [expr {[dict get $cells $cell first] + 1}]} {$index < [dict get $cells $cell last]} {incr index} {
        set line [lindex $lines $index]
        if {![is_element $line]} {
            continue
        }
        set parts [element $line]
        if {[dict get $parts model] ne "sky130_fd_pr__res_generic_m5"} {
            continue
        }
        lappend seen [string trim $line]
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
        foreach {side tank} {p outp n outn} {
            foreach {a b} [list $n1 $n2 $n2 $n1] {
                if {[net $a] eq "vdd" && [net $b] eq $tank} {
                    dict lappend sides $side [list $index $a $b [string trim $line]]
                }
            }
        }
    }

    # Require one match on each side
    foreach side {p n} {
        set matches [dict get $sides $side]
        if {[llength $matches] != 1} {
            set shown [expr {[llength $seen] ? [join $seen {; }] : "none"}]
            if {[llength $matches] > 1} {
                set shown [join [lmap match $matches {lindex $match 3}] {; }]
                fail "netlist: side $side matched [llength $matches] resistors, not one, by the rule $rule: $shown"
            }
            fail "netlist: side $side matched no resistor by the rule $rule; the met5 resistors of $cell are: $shown"
        }
    }
    lassign [lindex [dict get $sides p] 0] index_p a_p b_p line_p
    lassign [lindex [dict get $sides n] 0] index_n a_n b_n line_n

    # Put the pair in place of side p and drop side n
    set instance "Xspiral_pair $a_p $b_p $a_n $b_n 0 $name"
    lset lines $index_p $instance
    set lines [lreplace $lines $index_n $index_n]
    set end [lsearch -regexp $lines {^\s*\.(?:end|END)\s*$}]
    set definition [spiral_pair $name $elements $k]
    if {$end < 0} {
        lappend lines {*}[split [string trimright $definition \n] \n]
    } else {
        set lines [linsert $lines $end {*}[split [string trimright $definition \n] \n]]
    }
    return [dict create text [join $lines \n]\n rule $rule replaced_p $line_p replaced_n $line_n \
        instance $instance definition $definition expanded [dict get $expansion expanded]]
}
