# Second calculations on the extracted VCO

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vco.tcl]
source [file join $root tests second.tcl]

set folder [scratch extracted]
set extracted [file join $root build extracted hopcoil_vco.spice]

# Extract the top cell as signoff does for its benches
puts "extracted: signoff extract of hopcoil_vco"
set status [catch {exec signoff extract [file join $root signoff hopcoil.toml] hopcoil_vco 2>@1} output]
puts "extracted: signoff extract ended with status $status"
if {$status} {
    puts $output
}

# Run one bench at one corner, tt unless named, on a netlist
proc run_bench {script name netlist spiral {corner tt}} {
    set dir [file join $::folder $name]
    set environment [bench_environment $dir $corner]
    set environment [lmap item $environment {
        if {[string match SIGNOFF_NETLIST=* $item]} {
            set item SIGNOFF_NETLIST=$netlist
        } elseif {[string match HOPCOIL_SPIRAL=* $item]} {
            set item HOPCOIL_SPIRAL=$spiral
        }
        set item
    }]
    set begun [clock milliseconds]
    set status [catch {exec env {*}$environment tclsh [file join $::root benches $script] 2>@1} output]
    puts "extracted: $script at $corner on the $name netlist took [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s, exit status $status"
    if {$status} {
        puts $output
    }
    return $output
}

# Read one printed figure or fail naming it
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in the bench output"
    }
    return $value
}

# Count the devices that the startup bench summed on one side
proc summed {output side} {
    if {![regexp -line "^gm of side $side summed over (\\d+) devices" $output -> count]} {
        error "the bench did not say how many devices it summed on side $side"
    }
    return $count
}

set layout [run_bench startup.tcl layout $extracted gds]
set schematic [run_bench startup.tcl schematic [file join $root build spice hopcoil_vco.spice] sizes]
set cold [run_bench startup.tcl layout_ff_cold $extracted gds ff_cold]

test extracted-gm-fingers {the startup bench sums one device a finger of each side on the extraction} -body {
    list [summed $layout p] [summed $layout n] [summed $schematic p]
} -result [list [hopcoil::sizes::get [hopcoil::sizes::read [file join $root build sizes.tcl]] vco pair_nf] \
    [hopcoil::sizes::get [hopcoil::sizes::read [file join $root build sizes.tcl]] vco pair_nf] 1]

foreach side {p n} {
    test extracted-gm-$side "gm of side $side summed over the extracted fingers within 5% of the schematic's device at full width" -body {
        set got [figure $layout gm_${side}_ms_band0]
        set want [figure $schematic gm_${side}_ms_band0]
        puts "extracted: gm of side $side at band 0, [format %.4f $got] mS over the fingers, [format %.4f $want] mS on the schematic"
        near $got $want 0.05
    } -result ok
}

set sizes [hopcoil::sizes::read [file join $root build sizes.tcl]]

# Compare the predicted gm_rp of one corner with the bench's, relative to the bench
proc gm_rp_off {output sizes corner} {
    set bench [figure $output gm_rp]
    set predicted [dict get $sizes predicted gm_rp_$corner]
    foreach value [list $bench $predicted] {
        if {![hopcoil::finite $value] || $value <= 0} {
            error "gm_rp '$value' is not a positive number"
        }
    }
    return [near $predicted $bench 0.10]
}

# Hold gm_rp at ff_cold, where the prediction ran 14% high before it counted the pair's series resistance
test extracted-gm-rp "the predicted gm_rp at ff_cold within 10% of the startup bench on the extraction" -body {
    foreach {name key bench scale} {gm gm_ff_cold gm_ms_band15 1e3 R_tank_band0 r_band0_ff_cold r_tank_ohm_band0 1
        R_tank_band15 r_band15_ff_cold r_tank_ohm_band15 1 gm_rp gm_rp_ff_cold gm_rp 1} {
        set predicted [expr {[dict get $sizes predicted $key] * $scale}]
        set got [figure $cold $bench]
        puts [format "extracted: %-13s predicted %8.4g, startup bench %8.4g, %+.1f%%" $name $predicted $got \
            [expr {100.0 * ($predicted / $got - 1.0)}]]
    }
    gm_rp_off $cold $sizes ff_cold
} -result ok

test extracted-gm-rp-missing "a bench output without gm_rp fails" -body {
    gm_rp_off "gm_rp_band0 = 3.7\n" $sizes tt
} -returnCodes error -result "no gm_rp in the bench output"

test extracted-gm-rp-garbled "a garbled gm_rp fails" -body {
    gm_rp_off "gm_rp = 3.7x\n" $sizes tt
} -returnCodes error -result "gm_rp '3.7x' is not a positive number"

test extracted-gm-rp-unpredicted "a size file without the corner's prediction fails" -body {
    gm_rp_off "gm_rp = 3.7\n" [dict remove $sizes predicted] tt
} -returnCodes error -match glob -result "*predicted*"

# Print the capacitances of every device on a tank node or bin at band 15
#
# The deck holds the cells that the startup bench ran on the extraction,
# with every band bit on and vtune at vco(vtune_cal), as its band 15.
proc capacitance_point {} {
    set dir [file join $::folder layout]
    set cells [file join $dir cells_with_pair.spice]
    set devices {}
    foreach device [vcobench::devices [hopcoil::slurp $cells CASE test]] {
        foreach net {outp outn bin} {
            if {$net in [dict get $device nets]} {
                lappend devices $device
                break
            }
        }
    }
    set sources [list "Vvtune vtune 0 dc [dict get $::sizes vco vtune_cal]"]
    for {set k 0} {$k < 4} {incr k} {
        lappend sources "Vband$k band$k 0 dc 1.8"
    }
    set settings [dict create header [file join $dir header.spice] vdd 1.8]
    set deck [file join $dir capacitance.spice]
    vcobench::deck $deck "capacitances at band 15" $settings $cells $sources [list op {*}[second::print_lines $devices]]
    set ::env(SPICE_USERINIT_DIR) $dir
    try {
        set output [vcobench::ngspice $deck [file join $dir capacitance.log]]
    } finally {
        unset ::env(SPICE_USERINIT_DIR)
    }
    return [list $devices [vcobench::figures $output [second::names [llength $devices]]]]
}

# Hold band 15 to 1/(2 pi sqrt(L C)) summed from the extraction
test extracted-band15-frequency "f of band 15 at vtune_cal from the startup bench within 3% of 1/(2 pi sqrt(L C)) by hand" -body {
    lassign [capacitance_point] devices values
    set stack [hopcoil::stack::read]
    set geometry [hopcoil::geometry::spiral {*}[lmap key {N Z L1 L2 w s} {dict get $sizes spiral $key}]]
    set t [dict get [hopcoil::stack::corner $stack] t_um]
    lassign [hopcoil::tank::mutual $geometry [dict get $sizes vco gap_um] $t] ls m
    set elements [hopcoil::model::elements $geometry [hopcoil::stack::corner $stack] [dict get $sizes spiral freq]]
    set hand [second::frequency [hopcoil::slurp $extracted CASE test] $devices $values [dict get $stack mim nom] \
        $elements [expr {$ls - $m}] 50e-15]

    # Report each part of C
    foreach node {outp outn} {
        puts "extracted: C of $node in fF: [join [lmap {part farads} [dict get $hand parts $node] {format "%s %.2f" $part [expr {$farads * 1e15}]}] {, }]"
    }
    puts [format "extracted: mean C of the nodes %.2f fF, spiral's Cs and hot-end oxide branch %.2f fF, Ls - M %.4f nH, in parallel with Rs %.4f nH" \
        [expr {[dict get $hand c_node] * 1e15}] [expr {[dict get $hand c_spiral] * 1e15}] [expr {[dict get $hand l] * 1e9}] \
        [expr {[dict get $hand l_parallel] * 1e9}]]
    set got [figure $layout f_osc_ghz_band15]
    puts [format "extracted: band 15 at vtune_cal, startup bench %.4f GHz, by hand %.4f GHz" $got [expr {[dict get $hand f] / 1e9}]]
    near $got [expr {[dict get $hand f] / 1e9}] 0.03
} -result ok

test extracted-hand-garbled-capacitor "a capacitor with a garbled value fails" -body {
    second::capacitors "Cw1 outp vss 1.2q\n" {ca_f_per_um2 2e-15 dw_um 0.15}
} -returnCodes error -match glob -result "*is not a capacitor*"

test extracted-hand-garbled-mim "a MIM with a parameter the hand reader does not take fails" -body {
    second::capacitors "X2 outp bp0 sky130_fd_pr__cap_mim_m3_1 l=2.9 w=2.9 m=2\n" {ca_f_per_um2 2e-15 dw_um 0.15}
} -returnCodes error -match glob -result "*other than w and l*"

test extracted-hand-no-body "an extraction without the spirals' body nets fails" -body {
    second::frequency ".subckt hopcoil_vco outp outn vss\nCw1 outp vss 1e-13\n.ends\n" {} {} \
        {ca_f_per_um2 2e-15 dw_um 0.15} {rs 16 cs 2e-14 cox 1e-13 csi 1e-14 rsi 800} 7e-9 50e-15
} -returnCodes error -match glob -result "*not the two body nets*"

test extracted-hand-missing-figure "an operating point without one device capacitance fails" -body {
    vcobench::figures "d0_cgg = 1e-15\n" [second::names 2]
} -returnCodes error -match glob -result "*printed no line 'd0_cgd = number'*"

cleanupTests
