# VCO LEF abstract

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]

# Read the top cell's ports in port order
proc lef_ports {} {
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}

if {[catch {
    set gds_path [expr {[info exists env(HOPCOIL_GDS)] ? $env(HOPCOIL_GDS) : "build/gds/hopcoil_vco.gds"}]
    set lef_path [expr {[info exists env(HOPCOIL_LEF)] ? $env(HOPCOIL_LEF) : "build/lef/hopcoil_vco.lef"}]

    # Read the layout, which must hold the top cell
    # Magic goes on after a GDS file that it cannot read and would load an empty cell of that name.
    if {![file isfile $gds_path]} {
        lay::fail "there is no layout $gds_path"
    }
    drc off
    gds read $gds_path
    if {"hopcoil_vco" ni [cellname list allcells]} {
        lay::fail "$gds_path holds no cell hopcoil_vco"
    }
    load hopcoil_vco -silent
    select top cell

    # Check the ports against the pin table
    set want [dict keys $lay::top_pins]
    set got [lef_ports]
    foreach name $want {
        if {$name ni $got} {
            lay::fail "$gds_path: pin $name is not a port of hopcoil_vco (ports: [join $got {, }])"
        }
    }
    foreach name $got {
        if {$name ni $want} {
            lay::fail "$gds_path: port $name of hopcoil_vco is not in the pin table"
        }
    }
    if {$got ne $want} {
        lay::fail "$gds_path: the ports of hopcoil_vco are in the order [join $got {, }], not [join $want {, }]"
    }

    # Give each port its class and use again
    # GDS keeps a port's label and index but not its class or use.
    dict for {name kind} $lay::top_pins {
        lassign $kind class use
        port $name class $class
        port $name use $use
    }

    # Write pins on their own metal and the rest as obstruction
    file mkdir [file dirname $lef_path]
    file delete $lef_path
    lef write $lef_path -hide
    if {![file isfile $lef_path]} {
        lay::fail "Magic wrote no LEF to $lef_path"
    }
    set channel [open $lef_path r]
    set text [read $channel]
    close $channel
    if {![regexp {MACRO hopcoil_vco\s} $text]} {
        lay::fail "$lef_path holds no macro hopcoil_vco"
    }
    puts "wrote the LEF of hopcoil_vco to $lef_path"
} message]} {
    puts stderr "layout/lef.tcl: $message"
    exit 1
}
quit -noprompt
