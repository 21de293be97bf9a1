# Tests of the VCO's symbol and LEF views

source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch views]
set reference [file join $root build spice hopcoil_vco.spice]
set pin_table {vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk}
set loads {outp 50e-15 outn 50e-15 clk 20e-15}
set sourced {vdd vdd_buf vtune band[3] band[2] band[1] band[0]}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a whole file
proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Netlist the testbench with xschem and the kit's xschemrc
#
# A folder in library is searched before design/ and views/, so that a
# scratch symbol there takes the place of the committed one. xschem
# gets a HOME of its own, as in the Makefile's netlist rules, and
# search_schematic lets it find design/hopcoil_vco.sch for the symbol
# in views/.
proc netlist_testbench {name {library {}} {views 1} {search 1}} {
    set folder [file join $::work $name]
    file mkdir $folder [file join $::root build xschem .xschem]
    set path [concat $library [list [file join $::root design]]]
    if {$views} {
        lappend path [file join $::root views]
    }
    set rcfile [file join $::env(PDK_ROOT) $::env(PDK) libs.tech xschem xschemrc]
    set sizes [file join $::root build sizes.tcl]
    set status [catch {exec env HOME=[file join $::root build xschem] XSCHEM_USER_LIBRARY_PATH=[join $path :] \
        xschem -n -s -q -x --rcfile $rcfile --tcl "set undo_type memory; set search_schematic $search; source $sizes" \
        -o $folder --netlist_filename tb_hopcoil_vco.spice [file join $::root design tb_hopcoil_vco.sch] \
        < /dev/null 2>@1} output]
    set netlist [file join $folder tb_hopcoil_vco.spice]
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        error "xschem wrote no netlist of the testbench (exit status $status): $output"
    }
    return [list $status $netlist]
}

# Read the ports of the subcircuit hopcoil_vco from a netlist
proc vco_ports {path} {
    if {![file isfile $path]} {
        error "there is no netlist $path"
    }
    set cells [hopcoil::netlist::subcircuits [hopcoil::netlist::lines [slurp $path]]]
    if {![dict exists $cells hopcoil_vco]} {
        error "$path holds no subcircuit hopcoil_vco"
    }
    set ports [dict get $cells hopcoil_vco ports]
    if {[llength $ports] == 0} {
        error "the subcircuit hopcoil_vco of $path has no ports"
    }
    return $ports
}

# Check a testbench netlist against the VCO's netlist and the pin table
#
# The testbench names each net after the pin that it feeds, so the VCO's
# instance line must list exactly the ports of the .subckt line of the
# reference. The subcircuit that xschem wrote from the symbol must have
# the same ports, so that a pin named wrongly on the symbol is found too.
# The result lists every problem; an empty list is a pass.
proc check_testbench {status netlist reference} {
    set want [vco_ports $reference]
    set problems {}
    if {[lsort $want] ne [lsort $::pin_table]} {
        lappend problems "the ports of $reference are [join $want { }], not those of the pin table"
    }
    if {$status != 0} {
        lappend problems "xschem exited with status $status"
    }
    set lines [hopcoil::netlist::lines [slurp $netlist]]
    foreach line $lines {
        if {[string match "*IS MISSING*" $line]} {
            lappend problems "xschem reports a missing symbol: [string trim $line]"
        }
    }
    set cells [hopcoil::netlist::subcircuits $lines]
    if {![dict exists $cells hopcoil_vco]} {
        lappend problems "the testbench netlist holds no subcircuit hopcoil_vco"
    } else {
        if {[dict get $cells hopcoil_vco ports] ne $want} {
            lappend problems "the symbol's pins are [join [dict get $cells hopcoil_vco ports] { }], not [join $want { }]"
        }
        set body [lrange $lines [dict get $cells hopcoil_vco first]+1 [dict get $cells hopcoil_vco last]-1]
        if {[llength [lsearch -all -inline -not -regexp $body {^\s*(\*.*)?$}]] == 0} {
            lappend problems "the subcircuit hopcoil_vco of the testbench is empty, so xschem found no schematic for the symbol"
        }
    }

    # Keep the top level's elements
    set inside {}
    dict for {name cell} $cells {
        lappend inside [list [dict get $cell first] [dict get $cell last]]
    }
    set elements {}
    set index -1
    foreach line $lines {
        incr index
        if {![hopcoil::netlist::is_element $line]} {
            continue
        }
        set nested 0
        foreach range $inside {
            if {$index >= [lindex $range 0] && $index <= [lindex $range 1]} {
                set nested 1
            }
        }
        if {!$nested} {
            lappend elements [hopcoil::netlist::element $line]
        }
    }

    # Check the instance's nets
    set instances [lmap element $elements {
        if {[dict get $element model] ne "hopcoil_vco"} continue
        set element
    }]
    if {[llength $instances] != 1} {
        lappend problems "the testbench holds [llength $instances] instances of hopcoil_vco, not 1"
    } else {
        set nets [dict get [lindex $instances 0] nodes]
        if {[llength $nets] != [llength $want]} {
            lappend problems "the instance has [llength $nets] nets ([join $nets { }]) for the [llength $want] ports [join $want { }]"
        }
        foreach port $want net $nets {
            if {$port ne "" && $net ne "" && $net ne $port} {
                lappend problems "port $port of the instance is on net $net"
            }
        }
    }

    # Check the loads
    dict for {pin value} $::loads {
        set found {}
        foreach element $elements {
            set nodes [dict get $element nodes]
            if {[string match -nocase c* [dict get $element name]] && [lsort $nodes] eq [lsort [list $pin vss]]} {
                lappend found [hopcoil::spice_number [dict get $element model]]
            }
        }
        if {[llength $found] != 1} {
            lappend problems "$pin has [llength $found] loads to vss, not 1"
        } elseif {[set verdict [near [lindex $found 0] $value 1e-3]] ne "ok"} {
            lappend problems "the load on $pin: $verdict"
        }
    }

    # Check the sources on the inputs and supplies
    set pairs {vss gnd}
    foreach net $::sourced {
        lappend pairs $net vss
    }
    foreach {net ground} $pairs {
        set found 0
        foreach element $elements {
            set nodes [string tolower [dict get $element nodes]]
            if {[string match -nocase v* [dict get $element name]] && $nodes eq [list $net $ground]} {
                incr found
            }
        }
        if {$found != 1} {
            lappend problems "$net has $found sources from $ground, not 1"
        }
    }
    return $problems
}

# Write a scratch symbol from the committed one
proc scratch_symbol {name edit} {
    set folder [file join $::work $name library]
    spill [file join $folder hopcoil_vco.sym] [apply [list text $edit] [slurp [file join $::root views hopcoil_vco.sym]]]
    return $folder
}

puts "views: netlisting design/tb_hopcoil_vco.sch with the committed symbol"
lassign [netlist_testbench committed] status committed

test views-testbench {the testbench places every pin on its own net with its loads and sources} -body {
    check_testbench $status $committed $reference
} -result {}

test views-symbol-pin-dropped {a symbol without clk fails} -body {
    set library [scratch_symbol dropped {
        join [lsearch -all -inline -not -glob [split $text \n] "*name=clk *"] \n
    }]
    puts "views: netlisting with a symbol that lacks clk"
    set problems [check_testbench {*}[netlist_testbench dropped $library] $reference]
    list [expr {[llength $problems] > 0}] [string match "*clk*" $problems]
} -result {1 1}

test views-symbol-pins-swapped {a symbol with the pins outp and outn in each other's order fails} -body {
    set library [scratch_symbol order {
        set lines [split $text \n]
        set p [lsearch -glob $lines "*name=outp *"]
        set n [lsearch -glob $lines "*name=outn *"]
        set line [lindex $lines $p]
        lset lines $p [lindex $lines $n]
        lset lines $n $line
        join $lines \n
    }]
    puts "views: netlisting with a symbol whose outp and outn are in each other's order"
    set problems [check_testbench {*}[netlist_testbench order $library] $reference]
    list [expr {[llength $problems] > 0}] [string match "*outp*" $problems]
} -result {1 1}

test views-symbol-names-swapped {a symbol with the names outp and outn on each other's pin fails} -body {
    set library [scratch_symbol names {
        string map {name=outp name=outn name=outn name=outp} $text
    }]
    puts "views: netlisting with a symbol whose outp and outn names are exchanged"
    set problems [check_testbench {*}[netlist_testbench names $library] $reference]
    list [expr {[llength $problems] > 0}] [string match "*symbol's pins*" $problems]
} -result {1 1}

test views-symbol-missing {a testbench without the symbol on xschem's path fails} -body {
    puts "views: netlisting without views/ on the path"
    set problems [check_testbench {*}[netlist_testbench missing {} 0] $reference]
    string match "*missing symbol*" $problems
} -result 1

test views-schematic-missing {a testbench netlisted without the VCO's schematic fails} -body {
    puts "views: netlisting without search_schematic"
    check_testbench {*}[netlist_testbench unsearched {} 1 0] $reference
} -result {{the subcircuit hopcoil_vco of the testbench is empty, so xschem found no schematic for the symbol}}

# Change the committed testbench's netlist in one place
proc edited_netlist {name from to} {
    set text [slurp $::committed]
    set changed [regsub -line -- $from $text $to text]
    if {$changed != 1} {
        error "edited_netlist: '$from' matches $changed lines of $::committed"
    }
    return [spill [file join $::work edited $name.spice] $text]
}

test views-load-missing {a testbench without the load on outn fails} -body {
    check_testbench 0 [edited_netlist load_missing {^C2 outn vss .*$} ""] $reference
} -result {{outn has 0 loads to vss, not 1}}

test views-load-past {a load on clk 0.2% over 20 fF fails} -body {
    set problems [check_testbench 0 [edited_netlist load_past {^(C3 clk vss) 20f} {\1 20.04f}] $reference]
    list [llength $problems] [string match "the load on clk: *" [lindex $problems 0]]
} -result {1 1}

test views-load-within {a load on clk 0.05% over 20 fF passes} -body {
    check_testbench 0 [edited_netlist load_within {^(C3 clk vss) 20f} {\1 20.01f}] $reference
} -result {}

test views-source-missing {a testbench without the vtune source fails} -body {
    check_testbench 0 [edited_netlist source_missing {^V3 vtune vss .*$} ""] $reference
} -result {{vtune has 0 sources from vss, not 1}}

test views-instance-missing {a testbench without the VCO's instance fails} -body {
    check_testbench 0 [edited_netlist instance_missing {^x1 .*$} ""] $reference
} -result {{the testbench holds 0 instances of hopcoil_vco, not 1}}

test views-net-moved {a testbench with outn on net clk fails} -body {
    check_testbench 0 [edited_netlist net_moved {^(x1 .*) outn (clk hopcoil_vco)$} {\1 clk \2}] $reference
} -result {{port outn of the instance is on net clk}}

test views-reference-missing {a missing VCO netlist is an error} -body {
    check_testbench 0 $committed [file join $work none.spice]
} -returnCodes error -match glob -result "there is no netlist *none.spice"

test views-reference-garbled {a VCO netlist without its subcircuit is an error} -body {
    set garbled [spill [file join $work garbled.spice] "* no subcircuit here\nR1 a b 1k\n"]
    check_testbench 0 $committed $garbled
} -returnCodes error -match glob -result "*holds no subcircuit hopcoil_vco"

test views-reference-other-pins {a VCO netlist whose ports are not the pin table's fails} -body {
    set other [spill [file join $work other.spice] \
        ".subckt hopcoil_vco vdd vdd_buf vss vtune band\[3\] band\[2\] band\[1\] band\[0\] outp outn\n.ends\n"]
    set problems [check_testbench 0 $committed $other]
    string match "*not those of the pin table*" $problems
} -result 1

# Write the LEF in a copy of the built tree
puts "views: copying the built tree"
set tree [built_tree views_lef]
set magic_rc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]

# Run make lef in the tree and report what changed in build/lef and views
proc make_lef {args} {
    set before [concat [snapshot [file join $::tree build lef]] [snapshot [file join $::tree views]]]
    set status [catch {exec make -C $::tree lef {*}$args < /dev/null 2>@1} output]
    set after [concat [snapshot [file join $::tree build lef]] [snapshot [file join $::tree views]]]
    return [list $status $output [lsearch -all -inline -not -glob [changed $before $after] "* /hopcoil_vco.magic.log"]]
}

test views-lef-no-gds {make lef with no layout fails and keeps both LEFs} -body {
    puts "views: make lef with no layout"
    lassign [make_lef LEF_GDS=build/none.gds] status output changes
    list $status [string match "*none.gds*" $output] $changes
} -result {1 1 {}}

test views-lef-script-no-gds {the LEF script stops on a missing layout} -body {
    set status [catch {exec env HOPCOIL_GDS=[file join $tree build none.gds] HOPCOIL_LEF=[file join $work none.lef] \
        magic -dnull -noconsole -rcfile $magic_rc [file join $tree layout lef.tcl] < /dev/null 2>@1} output]
    list $status [string match "*there is no layout*none.gds*" $output] [file exists [file join $work none.lef]]
} -result {1 1 0}

test views-lef-no-cell {make lef on a layout without hopcoil_vco fails and keeps both LEFs} -body {
    puts "views: make lef on the spiral's layout"
    set spiral [file join $tree build tests spiral.gds]
    file mkdir [file dirname $spiral]
    file copy -force [file join $tree build gds hopcoil_spiral.gds] $spiral
    file mtime $spiral [clock seconds]
    lassign [make_lef LEF_GDS=build/tests/spiral.gds] status output changes
    list $status [string match "*spiral.gds holds no cell hopcoil_vco*" $output] $changes
} -result {1 1 {}}

test views-lef-garbled {make lef on a garbled layout fails and keeps both LEFs} -body {
    puts "views: make lef on a garbled layout"
    spill [file join $tree build tests garbled.gds] "this is not a GDS file\n"
    lassign [make_lef LEF_GDS=build/tests/garbled.gds] status output changes
    list $status [string match "*garbled.gds holds no cell hopcoil_vco*" $output] $changes
} -result {1 1 {}}

test views-lef-label-gone {make lef on a layout whose clk label is renamed fails and keeps both LEFs} -body {
    puts "views: make lef on a layout without the clk label"
    set channel [open [file join $tree build gds hopcoil_vco.gds] rb]
    set data [read $channel]
    close $channel
    # Rename the text record clk, which keeps every record's length
    set text "\x00\x08\x19\x06clk\x00"
    set at [string first $text $data]
    if {$at < 0 || [string last $text $data] != $at} {
        error "the layout holds no single text clk"
    }
    set data [string replace $data [expr {$at + 5}] [expr {$at + 5}] k]
    set channel [open [file join $tree build tests renamed.gds] wb]
    puts -nonewline $channel $data
    close $channel
    lassign [make_lef LEF_GDS=build/tests/renamed.gds] status output changes
    list $status [string match "*pin clk is not a port of hopcoil_vco*" $output] $changes
} -result {1 1 {}}

test views-lef-written {make lef writes the LEF and copies it to views/} -body {
    puts "views: make lef on the built layout"
    file mtime [file join $tree build gds hopcoil_vco.gds] [clock seconds]
    file delete [file join $tree views hopcoil_vco.lef]
    lassign [make_lef] status output changes
    set text [slurp [file join $tree views hopcoil_vco.lef]]
    list $status [expr {$text eq [slurp [file join $tree build lef hopcoil_vco.lef]]}] \
        [regexp -all -line {^\s*PIN \S+} $text] [regexp -all -line {^\s*OBS\s*$} $text] \
        [regexp {PIN vdd\s+DIRECTION INOUT ;\s+USE POWER ;} $text] \
        [regexp {PIN vss\s+DIRECTION INOUT ;\s+USE GROUND ;} $text] \
        [regexp {PIN clk\s+DIRECTION OUTPUT ;} $text]
} -result {0 1 11 1 1 1 1}

cleanupTests
