# Second calculations on the extracted VCO

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch extracted]
set extracted [file join $root build extracted hopcoil_vco.spice]

# Extract the top cell as signoff does for its benches
puts "extracted: signoff extract of hopcoil_vco"
set status [catch {exec signoff extract [file join $root signoff hopcoil.toml] hopcoil_vco 2>@1} output]
puts "extracted: signoff extract ended with status $status"
if {$status} {
    puts $output
}

# Run one bench at tt on a netlist
proc run_bench {script name netlist spiral} {
    set dir [file join $::folder $name]
    set environment [bench_environment $dir]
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
    puts "extracted: $script on the $name netlist took [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s, exit status $status"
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

cleanupTests
