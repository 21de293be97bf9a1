# Tests of the VCO schematic
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch schematic]
set case_sizes [file join $root tests cases vco_sizes.tcl]
set sizes [hopcoil::sizes::read $case_sizes]

# Netlist the VCO through the make rule into a folder of its own
proc netlist {name sizes_file {schematic design/hopcoil_vco.sch}} {
    set folder [file join $::work $name]
    file mkdir $folder
    set target [file join $folder hopcoil_vco.spice]
    set status [catch {exec make -C $::root -s SIZES=$sizes_file VCO_SCHEMATIC=$schematic \
        VCO_NETLIST=$target $target 2>@1} output]
    return [list $status $output $target]
}

# Write a copy of the case size file without the lines that match a pattern
proc sizes_without {name pattern} {
    set channel [open $::case_sizes r]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join [lsearch -all -inline -not -regexp $lines $pattern] \n]
    close $channel
    return $path
}

# Read one subcircuit as its pins and its element lines
#
# Continuation lines are joined to their element, and comments are dropped.
proc subcircuit {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set pins {}
    set elements {}
    set inside 0
    set found 0
    foreach line $lines {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> pinlist]} {
            set pins [regexp -all -inline {\S+} $pinlist]
            set inside 1
            set found 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend elements $line
        }
    }
    if {!$found} {
        error "no subcircuit $name in $path"
    }
    return [list $pins $elements]
}

# Split an element line into its name, nodes, model and parameters
proc element {line} {
    set first [string length $line]
    if {[regexp -indices {\s[A-Za-z_]\w*=} $line where]} {
        set first [lindex $where 0]
    }
    set words [regexp -all -inline {\S+} [string range $line 0 $first-1]]
    set parameters {}
    foreach {- key value} [regexp -all -inline {([A-Za-z_]\w*)=('[^']*'|\S+)} [string range $line $first end]] {
        dict set parameters [string tolower $key] $value
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end] $parameters]
}

# List every device of the VCO with its model, nodes and sized parameters
#
# A parameter value is a key of the vco block or a plain number. Resistor ends
# are compared as a sorted pair, because the kit's resistor is symmetric.
proc expected_devices {} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    set mim sky130_fd_pr__cap_mim_m3_1
    set poly sky130_fd_pr__res_high_po
    set xpoly sky130_fd_pr__res_xhigh_po
    set devices [list \
        XL1 hopcoil_spiral {vdd outp} {} \
        XL2 hopcoil_spiral {vdd outn} {} \
        XM1 $nfet {outp outn tail vss} {w pair_w l pair_l nf pair_nf mult 1 m 1} \
        XM2 $nfet {outn outp tail vss} {w pair_w l pair_l nf pair_nf mult 1 m 1} \
        XM3 $nfet {tail nbias vss vss} {w tail_w l tail_l nf tail_nf mult 1 m 1} \
        XM4 $nfet {nbias nbias vss vss} {w mirror_w l mirror_l nf mirror_nf mult 1 m 1} \
        XR1 $poly {{nbias vdd} vss} {w bias_w l bias_l mult 1 m 1} \
        XM5 $nfet {vtune outp vtune vss} {w var_w l var_l nf var_nf mult 1 m 1} \
        XM6 $nfet {vtune outn vtune vss} {w var_w l var_l nf var_nf mult 1 m 1} \
        XR2 $xpoly {{vb vdd} vss} {w vb_w l vb_top_l mult 1 m 1} \
        XR3 $xpoly {{vb vss} vss} {w vb_w l vb_bottom_l mult 1 m 1} \
        XM7 ${nfet}_lvt {outp outp vdd vss} {w clamp_w l clamp_l nf clamp_nf mult 1 m 1} \
        XM8 ${nfet}_lvt {outn outn vdd vss} {w clamp_w l clamp_l nf clamp_nf mult 1 m 1} \
        XC40 $mim {outp outn} {w fix_cap_w l fix_cap_l mf 1 m 1} \
        XC41 $mim {outn outp} {w fix_cap_w l fix_cap_l mf 1 m 1} \
        XC30 $mim {outp bin} {w buf_cap_w l buf_cap_l mf 1 m 1} \
        XR30 $xpoly {{bin bmid} vss} {w buf_fb_w l buf_fb_l mult 1 m 1} \
        XM30 $pfet {bmid bin vdd_buf vdd_buf} {w buf1_wp l buf_l nf 1 mult 1 m 1} \
        XM31 $nfet {bmid bin vss vss} {w buf1_wn l buf_l nf 1 mult 1 m 1} \
        XM32 $pfet {clk bmid vdd_buf vdd_buf} {w buf2_wp l buf_l nf 1 mult 1 m 1} \
        XM33 $nfet {clk bmid vss vss} {w buf2_wn l buf_l nf 1 mult 1 m 1}]
    foreach {side tank} {1 outp 2 outn} {
        foreach k {0 1 2 3} {
            set node [expr {$side == 1 ? "bp$k" : "bn$k"}]
            set units [expr {1 << $k}]
            lappend devices \
                XC$side$k $mim [list $tank $node] [list w bank_cap_w l bank_cap_l mf $units m $units] \
                XR$side$k $xpoly [list [lsort [list $node vb]] vss] [list w bank_bias_w l bank_bias_l mult 1 m 1]
        }
    }

    # Float each bank switch between the two sides' bottom plates
    foreach k {0 1 2 3} {
        set units [expr {1 << $k}]
        lappend devices XM1$k $nfet [list bp$k g$k bn$k vss] \
            [list w bank_sw_w l bank_sw_l nf bank_sw_nf mult $units m $units] \
            XR4$k $xpoly [list [lsort [list band\[$k\] g$k]] vss] [list w bank_gate_w l bank_gate_l$k mult 1 m 1]
    }
    return $devices
}

# Put the two ends of a resistor in sorted order
proc comparable_nodes {model nodes} {
    if {$model in {sky130_fd_pr__res_high_po sky130_fd_pr__res_xhigh_po} && [llength $nodes] == 3} {
        return [list [lsort [lrange $nodes 0 1]] [lindex $nodes 2]]
    }
    return $nodes
}

# Run the operating point of the netlist and return the tail current and the pair's gm
proc operating_point {netlist} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $::work op.spice]
    set channel [open $deck w]
    puts $channel "hopcoil vco operating point at band 0101
.lib $kit tt
.include $netlist
Vdd vdd 0 1.8
Vbuf vdd_buf 0 1.8
Vtune vtune 0 1.3
Vband3 band3 0 0
Vband2 band2 0 1.8
Vband1 band1 0 0
Vband0 band0 0 1.8
Xdut vdd vdd_buf 0 vtune band3 band2 band1 band0 outp outn clk hopcoil_vco
.control
set num_threads=1
op
print @m.xdut.xm3.msky130_fd_pr__nfet_01v8\[id\]
print @m.xdut.xm1.msky130_fd_pr__nfet_01v8\[gm\]
print v(outp) v(outn) v(xdut.vb) v(clk)
.endc
.end"
    close $channel

    # Run ngspice on one thread
    if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck:\n$output"
    }
    return [op_values $output]
}

# Pick the tail current and the pair's gm out of the ngspice output
proc op_values {output} {
    set values {}
    foreach {key pattern} {
        tail_a {^@m\.xdut\.xm3\.msky130_fd_pr__nfet_01v8\[id\] = (\S+)}
        gm_s {^@m\.xdut\.xm1\.msky130_fd_pr__nfet_01v8\[gm\] = (\S+)}
    } {
        if {![regexp -line $pattern $output -> value] || ![string is double -strict $value]} {
            error "no $key in the ngspice output:\n$output"
        }
        dict set values $key $value
    }
    return $values
}

puts "schematic: netlist with [file tail $case_sizes] through the make rule"

lassign [netlist good $case_sizes] status output good_netlist
test schematic-netlist-made "the make rule netlists the case size file" -body {
    list $status [file exists $good_netlist]
} -result {0 1}
if {$status != 0} {
    puts $output
}

lassign [subcircuit $good_netlist hopcoil_vco] pins elements
set parsed {}
foreach line $elements {
    lassign [element $line] name nodes model parameters
    dict set parsed $name [list $model $nodes $parameters]
}
set expected [expected_devices]
puts "  [dict size $parsed] devices in hopcoil_vco, [expr {[llength $expected] / 4}] expected"

test schematic-pins "the subcircuit's pins come in the table's order" -body {
    join $pins " "
} -result {vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk}

test schematic-kit-devices "every device is a kit device or a hopcoil_spiral" -body {
    set others {}
    dict for {name device} $parsed {
        set model [lindex $device 0]
        if {![string match sky130_fd_pr__* $model] && $model ne "hopcoil_spiral"} {
            lappend others "$name $model"
        }
    }
    set others
} -result {}

test schematic-devices "every device has its model and nodes, and no device is extra" -body {
    set wrong {}
    foreach {name model nodes -} $expected {
        if {![dict exists $parsed $name]} {
            lappend wrong "$name missing"
            continue
        }
        lassign [dict get $parsed $name] got_model got_nodes
        set got_nodes [comparable_nodes $got_model $got_nodes]
        if {$got_model ne $model || $got_nodes ne $nodes} {
            lappend wrong "$name is $got_model $got_nodes, want $model $nodes"
        }
    }
    foreach name [dict keys $parsed] {
        if {$name ni [dict keys $expected]} {
            lappend wrong "$name is extra"
        }
    }
    set wrong
} -result {}

test schematic-sizes "every W, L, nf, MF and mult equals the size file's value" -body {
    set wrong {}
    set checked 0
    foreach {name - - want} $expected {
        if {![dict exists $parsed $name]} {
            continue
        }
        set got [lindex [dict get $parsed $name] 2]
        dict for {parameter source} $want {
            set value $source
            if {![string is double -strict $source]} {
                set value [hopcoil::sizes::get $sizes vco $source $case_sizes]
            }
            if {![dict exists $got $parameter]} {
                lappend wrong "$name has no $parameter"
            } elseif {![string is double -strict [dict get $got $parameter]] || [dict get $got $parameter] != $value} {
                lappend wrong "$name $parameter=[dict get $got $parameter], want $value ($source)"
            }
            incr checked
        }
    }
    puts "  $checked values checked"
    set wrong
} -result {}

test schematic-every-key "every key of the vco block sizes some device" -body {
    set used {}
    foreach {- - - want} $expected {
        dict for {- source} $want {
            lappend used $source
        }
    }
    set unused {}
    foreach key [lsort [dict keys [dict get $sizes vco]]] {
        if {$key ni $used} {
            lappend unused $key
        }
    }
    set unused
} -result {}

test schematic-mim-units "the bank has 1, 2, 4 and 8 MIM units per bit on each side" -body {
    set counts {}
    foreach {tank prefix} {outp bp outn bn} {
        set row {}
        foreach k {0 1 2 3} {
            set units 0
            dict for {name device} $parsed {
                lassign $device model nodes parameters
                if {$model eq "sky130_fd_pr__cap_mim_m3_1" && $nodes eq [list $tank $prefix$k]} {
                    incr units [dict get $parameters m]
                }
            }
            lappend row $units
        }
        lappend counts $row
    }
    set counts
} -result {{1 2 4 8} {1 2 4 8}}

puts "schematic: no ideal element and no m= on a spiral"

test schematic-no-ideal "no R, C, L, V, I, E, G, F, H or B element in hopcoil_vco" -body {
    set ideal {}
    foreach line $elements {
        if {[string first [string toupper [string index $line 0]] RCLVIEGFHB] >= 0} {
            lappend ideal $line
        }
    }
    set ideal
} -result {}

test schematic-only-instances "every element of hopcoil_vco is a subcircuit instance" -body {
    lsearch -all -inline -not -regexp $elements {^[Xx]}
} -result {}

test schematic-spiral-no-m "no hopcoil_spiral instance carries m= or mult=" -body {
    set multiplied {}
    dict for {name device} $parsed {
        lassign $device model - parameters
        if {$model eq "hopcoil_spiral" && ([dict exists $parameters m] || [dict exists $parameters mult])} {
            lappend multiplied $name
        }
    }
    list [llength [lsearch -all [dict values $parsed] hopcoil_spiral*]] $multiplied
} -result {2 {}}

test schematic-spiral-subcircuit "the netlist holds the spiral's subcircuit with its sizes" -body {
    lassign [subcircuit $good_netlist hopcoil_spiral] spiral_pins spiral_elements
    lassign [element [lindex $spiral_elements 0]] name nodes model parameters
    list $spiral_pins [llength $spiral_elements] $name $nodes $model \
        [expr {[dict get $parameters w] == [hopcoil::sizes::get $sizes spiral w]}] \
        [expr {[dict get $parameters l] == [hopcoil::sizes::get $sizes spiral body_length]}]
} -result {{a b} 1 R1 {a b} sky130_fd_pr__res_generic_m5 1 1}

puts "schematic: inputs the rule must refuse"

test schematic-missing-key "a size file without vco(pair_w) fails with its message" -body {
    lassign [netlist no_key [sizes_without no_key.tcl {^set vco\(pair_w\) }]] status output target
    list $status [string match "*hopcoil_vco.spice: a size is missing from *no_key.tcl*" $output] \
        [file exists $target]
} -result {1 1 0}

test schematic-missing-last-key "a size file without vco(vb_w) fails too" -body {
    lassign [netlist no_vb [sizes_without no_vb.tcl {^set vco\(vb_w\) }]] status output target
    list $status [string match "*a size is missing from *no_vb.tcl*" $output] [file exists $target]
} -result {1 1 0}

test schematic-no-spiral "a size file without the spiral block fails" -body {
    lassign [netlist no_spiral [sizes_without no_spiral.tcl {^set spiral\(}]] status output target
    list $status [string match "*a size is missing from *no_spiral.tcl*" $output] [file exists $target]
} -result {1 1 0}

test schematic-no-vco "a size file without the vco block fails" -body {
    lassign [netlist no_vco [sizes_without no_vco.tcl {^set vco\(}]] status output target
    list $status [string match "*a size is missing from *no_vco.tcl*" $output] [file exists $target]
} -result {1 1 0}

test schematic-garbled-sizes "a garbled line in the size file fails before xschem runs" -body {
    set path [sizes_without garbled.tcl "^$hopcoil::sizes::marker\$"]
    set channel [open $path a]
    puts $channel "set vco(extra) \{24\n$hopcoil::sizes::marker"
    close $channel
    lassign [netlist garbled $path] status output target
    list $status [string match "*garbled.tcl is not a number*" $output] [file exists $target]
} -result {1 1 0}

test schematic-absent-sizes "a size file that does not exist fails" -body {
    lassign [netlist absent [file join $work absent.tcl]] status output target
    list $status [string match "*No rule to make target*absent.tcl*" $output] [file exists $target]
} -result {1 1 0}

test schematic-missing-symbol "a schematic whose spiral symbol is not found fails" -body {
    set folder [file join $work broken]
    file mkdir $folder
    set channel [open [file join $root design hopcoil_vco.sch] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder hopcoil_vco.sch] w]
    puts -nonewline $channel [string map {hopcoil_spiral.sym hopcoil_coil.sym} $text]
    close $channel
    lassign [netlist broken_out $case_sizes [file join $folder hopcoil_vco.sch]] status output target
    list $status [string match "*a symbol or the hopcoil_spiral subcircuit is missing*IS MISSING*" $output] \
        [file exists $target]
} -result {1 1 0}

test schematic-parse-no-subcircuit "reading a netlist without hopcoil_vco fails with a clear error" -body {
    set path [file join $work empty.spice]
    set channel [open $path w]
    puts $channel "* no subcircuit here"
    close $channel
    subcircuit $path hopcoil_vco
} -returnCodes error -match glob -result {no subcircuit hopcoil_vco in *empty.spice}

puts "schematic: operating point with the kit's tt models"

test schematic-op-parse "ngspice output without the tail current fails with a clear error" -body {
    op_values "doAnalyses: iteration limit reached"
} -returnCodes error -match glob -result {no tail_a in the ngspice output:*}

test schematic-op "the .op at band 0101 and vtune 1.3 V converges with a tail current of 0.1 to 10 mA" -body {
    set values [operating_point $good_netlist]
    set tail [dict get $values tail_a]
    puts [format "  tail current %.4g mA, gm of XM1 %.4g mS" [expr {$tail * 1e3}] [expr {[dict get $values gm_s] * 1e3}]]
    list [expr {$tail >= 1e-4 && $tail <= 1e-2}] [expr {[dict get $values gm_s] > 0}]
} -result {1 1}

cleanupTests
