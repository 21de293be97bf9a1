# Hand calculations on the extracted VCO

namespace eval second {
    # Name the BSIM4 values that the operating point prints of each device
    variable matrix {cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cbg cbd cbs cbb}
    variable extrinsic {cgso cgdo cgbo capbd capbs}
}

# Read every capacitor of the top cell as {node node farads kind}
#
# A capacitor line is 'Cname a b value'. A MIM instance takes the kit's
# own expression ca (w + dw)(l + dw) with the MIM parameters given.
proc second::capacitors {text mim} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            error "line $number continues a line, which the hand reader does not join: $line"
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match c* [lindex $words 0]]} {
            if {[llength $words] != 4 || [catch {hopcoil::spice_number [lindex $words 3]} farads]} {
                error "line $number is not a capacitor 'C a b value': $line"
            }
            lappend found [list {*}[lrange $words 1 2] $farads wire]
        } elseif {[string match x* [lindex $words 0]] && [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            set sizes {}
            foreach word [lrange $words 4 end] {
                if {![regexp {^(w|l)=(\S+)$} $word -> key value] || ![hopcoil::finite $value]} {
                    error "line $number gives a MIM a parameter other than w and l: $line"
                }
                dict set sizes $key $value
            }
            if {[dict size $sizes] != 2} {
                error "line $number gives a MIM without both w and l: $line"
            }
            set dw [dict get $mim dw_um]
            set farads [expr {[dict get $mim ca_f_per_um2] * ([dict get $sizes w] + $dw) * ([dict get $sizes l] + $dw)}]
            lappend found [list {*}[lrange $words 1 2] $farads mim]
        }
    }
    return $found
}

# Find the nets that carry nothing but capacitors and float ties
#
# These are the spirals' body nets, whose capacitors the benches delete
# since the spiral model holds its own oxide and substrate.
proc second::floating {text} {
    set capacitive {}
    set tied {}
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            lappend tied {*}[lrange $words 2 end]
        } elseif {$first eq "" || [string index $first 0] in {* .} || [string match rfloat* $first]} {
            continue
        } elseif {[string match c* $first] || [lindex $words 3] eq "sky130_fd_pr__cap_mim_m3_1"} {
            lappend capacitive {*}[lrange $words 1 2]
        } else {
            lappend tied {*}[lrange $words 1 end]
        }
    }
    set nets {}
    foreach net [lsort -unique $capacitive] {
        if {$net ni $tied} {
            lappend nets $net
        }
    }
    return $nets
}

# Control lines that print the capacitances of the listed devices
proc second::print_lines {devices} {
    set lines {}
    set index 0
    foreach device $devices {
        set names {}
        foreach name [names 1] {
            lappend lines "let d${index}_$name = [string map [list {[gm]} "\[$name\]"] [dict get $device gm]]"
            lappend names d${index}_$name
        }
        lappend lines "print [join $names]"
        incr index
    }
    return $lines
}

# Name the printed values of count devices, or of one without its prefix
proc second::names {count} {
    variable matrix
    variable extrinsic
    if {$count == 1} {
        return [list {*}$matrix {*}$extrinsic vds]
    }
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names {*}[lmap name [names 1] {string cat d${index}_$name}]
    }
    return $names
}

# Capacitance of one device at one net from its printed operating point
#
# volts gives each net's small-signal voltage and node is the net whose
# charge is summed. BSIM4 prints its intrinsic matrix with drain and
# source swapped when vds < 0, and its overlap and junction terms on the
# instance's own terminals.
proc second::device {values index nets volts node} {
    # Take each terminal's swing
    set v {}
    foreach terminal {d g s b} net $nets {
        dict set v $terminal [expr {[dict exists $volts $net] ? [dict get $volts $net] : 0.0}]
    }
    set swap [expr {[dict get $values d${index}_vds] < 0 ? {d s s d g g b b} : {d d s s g g b b}}]

    # Sum the intrinsic charge of each terminal
    set charge {}
    foreach row {g d s b} {
        set sum 0.0
        foreach column {g d s b} {
            set sum [expr {$sum + [dict get $values d${index}_c$row$column] * [dict get $v [dict get $swap $column]]}]
        }
        dict set charge [dict get $swap $row] $sum
    }

    # Add the overlap and junction charge
    foreach {a b name} {g s cgso g d cgdo g b cgbo d b capbd s b capbs} {
        set q [expr {[dict get $values d${index}_$name] * ([dict get $v $a] - [dict get $v $b])}]
        dict set charge $a [expr {[dict get $charge $a] + $q}]
        dict set charge $b [expr {[dict get $charge $b] - $q}]
    }

    # Sum the charge of the terminals on the node
    set sum 0.0
    foreach terminal {d g s b} net $nets {
        if {$net eq $node} {
            set sum [expr {$sum + [dict get $charge $terminal]}]
        }
    }
    return $sum
}

# Name the kind of a device for the tally
proc second::kind {device} {
    lassign [dict get $device nets] d g s b
    if {"tail" in [list $d $s]} {
        return pair
    }
    if {$d eq "vtune" && $s eq "vtune"} {
        return varactor
    }
    if {[string match *_lvt [dict get $device model]]} {
        return clamp
    }
    return other
}

# Sum the capacitance of one tank node in the differential mode
#
# The node swings at +1 and the other tank node at -1. Every other net
# is an AC ground, which holds for the bank's bottom plates only while
# every switch is on (band 15). The clock buffer's input bin is taken
# in series, with bin's own capacitance counted to ground. The gain of
# the first inverter is left out, and its Miller capacitance with it.
# Returns the parts as a dict in F.
proc second::node {node other capacitors floating devices values load} {
    # Sort each capacitor on the node or on bin
    set parts [dict create wire 0.0 mim 0.0 coupling 0.0 load $load pair 0.0 varactor 0.0 clamp 0.0 other 0.0]
    set into_bin 0.0
    set bin 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads part
        if {$b eq $node} {
            lassign [list $b $a] a b
        }
        if {$a in $floating || $b in $floating} {
            continue
        }
        if {$a eq $node && $b eq $other} {
            dict set parts coupling [expr {[dict get $parts coupling] + 2.0 * $farads}]
        } elseif {$a eq $node && $b eq "bin"} {
            set into_bin [expr {$into_bin + $farads}]
        } elseif {$a eq $node} {
            dict set parts $part [expr {[dict get $parts $part] + $farads}]
        } elseif {"bin" in [list $a $b] && $node ni [list $a $b]} {
            set bin [expr {$bin + $farads}]
        }
    }

    # Add each device on the node, and the gates on bin
    set index 0
    foreach device $devices {
        set nets [dict get $device nets]
        if {$node in $nets} {
            set kind [kind $device]
            dict set parts $kind [expr {[dict get $parts $kind] + [device $values $index $nets [list $node 1.0 $other -1.0] $node]}]
        }
        if {"bin" in $nets} {
            set bin [expr {$bin + [device $values $index $nets {bin 1.0} bin]}]
        }
        incr index
    }
    dict set parts buffer [expr {$into_bin > 0 ? $into_bin * $bin / ($into_bin + $bin) : 0.0}]
    return $parts
}

# Solve the resonance of the differential mode by hand
#
# C is the mean of both tank nodes' parts plus the spiral model's Cs and
# its hot end's oxide and substrate branch. The spiral's Rs turns L into
# L (1 + (Rs / omega L)^2) in parallel, which puts the zero of Im(Y)
# about 1.6% under 1/(2 pi sqrt(L C)) at band 15, so L takes it. Both depend on the
# frequency, so the frequency is iterated from 2.4 GHz. elements holds
# the model's rs, cs, cox, csi and rsi, and l is Ls - M.
proc second::frequency {text devices values mim elements l load} {
    set capacitors [capacitors $text $mim]
    set floating [floating $text]
    if {[llength $floating] != 2} {
        error "the extraction has [llength $floating] nets of capacitors alone ([join $floating {, }]), not the two body nets of the spirals"
    }
    # Sum both nodes' parts
    set parts {}
    foreach {node other} {outp outn outn outp} {
        dict set parts $node [node $node $other $capacitors $floating $devices $values $load]
    }
    set c_node 0.0
    foreach node {outp outn} {
        foreach farads [dict values [dict get $parts $node]] {
            set c_node [expr {$c_node + $farads / 2.0}]
        }
    }
    foreach key {rs cs cox csi rsi} {
        set $key [dict get $elements $key]
    }
    # Iterate the frequency
    set f 2.4e9
    for {set i 0} {$i < 20} {incr i} {
        set omega [expr {2.0 * acos(-1) * $f}]
        set branch [hopcoil::tank::series [list 0 [expr {$omega * $cox}]] [list [expr {1.0 / $rsi}] [expr {$omega * $csi}]]]
        set c_spiral [expr {$cs + [lindex $branch 1] / $omega}]
        set l_parallel [expr {$l * (1.0 + pow($rs / ($omega * $l), 2))}]
        set f [expr {1.0 / (2.0 * acos(-1) * sqrt($l_parallel * ($c_node + $c_spiral)))}]
    }
    return [dict create f $f parts $parts c_node $c_node c_spiral $c_spiral l $l l_parallel $l_parallel floating $floating]
}
