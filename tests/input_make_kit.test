# Wrong kits and failed steps of make

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_root $env(PDK_ROOT)

# Run make in a scratch tree with extra environment settings
proc make_in {tree environment args} {
    set status [catch {exec env {*}$environment make -C $tree {*}$args < /dev/null 2>@1} output]
    return [list $status $output]
}

# Write a small file, executable when asked
proc put {path text {mode ""}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {$mode ne ""} {
        file attributes $path -permissions $mode
    }
}

# Give a file an mtime later than every file of a built tree and earlier than now
proc freshen {path} {
    file mtime $path [expr {[clock seconds] - 10}]
}

puts "input_make_kit: copying the built tree"
set tree [built_tree input_make_kit]

# Run make with a wrong kit on a tree whose spiral layout is out of date
freshen [file join $tree layout spiral.tcl]
set before [snapshot $tree]
puts "input_make_kit: make with PDK=nokit"
lassign [make_in $tree {PDK=nokit}] nokit_status nokit_output

test input-make-kit-nokit-stops {make with PDK=nokit stops and names PDK and the folder it looked for} -body {
    list $nokit_status [string match "*PDK*nokit*[file join $kit_root nokit]*" $nokit_output]
} -result {1 1}

test input-make-kit-nokit-early {make with PDK=nokit runs no step} -body {
    list [string match "*magic*" $nokit_output] [string match "*xschem*" $nokit_output] \
        [string match "*hopcoil spiral*" $nokit_output]
} -result {0 0 0}

test input-make-kit-nokit-untouched {make with PDK=nokit leaves every file as it was} -body {
    changed $before [snapshot $tree]
} -result {}

puts "input_make_kit: make with the right kit"
lassign [make_in $tree {}] good_status good_output

test input-make-kit-right-kit {make with the right kit then redraws the spiral with its cell} -body {
    set spiral [file join $tree build gds hopcoil_spiral.gds]
    list $good_status [expr {"hopcoil_spiral" in [hopcoil::gds::cells $spiral]}] \
        [expr {[file mtime $spiral] >= [file mtime [file join $tree layout spiral.tcl]]}] \
        [lindex [make_in $tree {} -q] 0]
} -result {0 1 1 0}

# Point PDK_ROOT at folders that hold no kit, or half of one
test input-make-kit-no-root {a PDK_ROOT without the kit is named with the folder looked for} -body {
    set empty [file join $tree kits empty]
    file mkdir $empty
    set before [snapshot [file join $tree build]]
    lassign [make_in $tree [list PDK_ROOT=$empty]] status output
    list $status [string match "*PDK*sky130A*[file join $empty sky130A]*" $output] \
        [changed $before [snapshot [file join $tree build]]]
} -result {1 1 {}}

test input-make-kit-no-magicrc {a kit folder without Magic's startup file is named} -body {
    set broken [file join $root tests cases brokenkit]
    lassign [make_in $tree [list PDK_ROOT=$broken]] status output
    list $status [string match "*[file join $broken sky130A]*sky130A.magicrc*" $output] [string match "*magic -dnull*" $output]
} -result {1 1 0}

test input-make-kit-no-xschemrc {a kit folder without xschem's startup file is named} -body {
    set half [file join $tree kits half]
    put [file join $half nokit libs.tech magic nokit.magicrc] ""
    lassign [make_in $tree [list PDK_ROOT=$half PDK=nokit]] status output
    list $status [string match "*[file join $half nokit]*xschemrc*" $output] [string match "*magicrc*" $output]
} -result {1 1 0}

test input-make-kit-empty {an empty PDK is named} -body {
    lassign [make_in $tree {PDK=}] status output
    list $status [string match "*PDK is empty*$kit_root*" $output]
} -result {1 1}

test input-make-kit-clean {make clean needs no kit} -body {
    lassign [make_in $tree {PDK=nokit} -n clean] status output
    list $status [string match "*rm -rf build*" $output]
} -result {0 1}

# Fail each step on a built tree, which must keep its earlier output
proc failed_step {name} {
    set tree [built_tree input_make_kit_$name]
    puts "input_make_kit: failing the $name step in $tree"
    return $tree
}

# Keep only the lines of a size file whose key is not dropped
proc drop_size {source target key} {
    set channel [open $source r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    put $target [join [lsearch -all -inline -not -glob $lines "set $key *"] \n]\n
}

test input-make-kit-spiral-netlist {a spiral netlist with a missing size keeps the earlier netlist} -body {
    set tree [failed_step spiral_netlist]
    set netlist [file join $tree build spice hopcoil_spiral.spice]
    set before [snapshot [file join $tree build spice]]
    set sizes [file join $tree build sizes.tcl]
    drop_size $sizes $sizes.cut spiral(w)
    file rename -force $sizes.cut $sizes
    freshen $sizes
    lassign [make_in $tree {} build/spice/hopcoil_spiral.spice] status output
    list $status [string match "*a size is missing*" $output] [file exists $netlist] \
        [lsearch -all -inline -not -glob [changed $before [snapshot [file join $tree build spice]]] "new *.part.spice"]
} -result {1 1 1 {}}

test input-make-kit-vco-netlist {a VCO netlist with a missing size keeps the earlier netlist} -body {
    set tree [failed_step vco_netlist]
    set netlist [file join $tree build spice hopcoil_vco.spice]
    set before [snapshot [file join $tree build spice]]
    set cut [file join $tree build cut_sizes.tcl]
    drop_size [file join $tree build sizes.tcl] $cut vco(pair_w)
    lassign [make_in $tree {} SIZES=$cut build/spice/hopcoil_vco.spice] status output
    list $status [string match "*a size is missing*" $output] [file exists $netlist] \
        [lsearch -all -inline -not -glob [changed $before [snapshot [file join $tree build spice]]] "new *.part.spice"]
} -result {1 1 1 {}}

test input-make-kit-cosim {a cosim library that Verilator can't build keeps the earlier library} -body {
    set tree [failed_step cosim]
    set broken [file join $tree tests cases broken band_select.v]
    freshen $broken
    set before [snapshot [file join $tree build cosim]]
    lassign [make_in $tree {} COSIM_SOURCE=$broken build/cosim/band_select.so] status output
    list $status [string match "*vlnggen built no library*" $output] [changed $before [snapshot [file join $tree build cosim]]]
} -result {1 1 {}}

test input-make-kit-paper {a paper study that stops keeps the earlier study} -body {
    set tree [failed_step paper]
    set paper [file join $tree build paper.txt]
    put $paper "earlier study\n"
    file mtime $paper [expr {[clock seconds] - 200}]
    set table [file join $tree tests fixtures paper_table1.csv]
    put $table "garbled\n"
    freshen $table
    lassign [make_in $tree {} build/paper.txt] status output
    set channel [open $paper r]
    set kept [read $channel]
    close $channel
    list $status [string match "*paper_table1.csv*" $output] $kept
} -result [list 1 1 "earlier study\n"]

# Give make a picture script that fails, and one that writes no picture
foreach {name code} {fails 1 junk 0} {
    test input-make-kit-picture-$name "a picture script that writes junk and exits $code keeps the earlier picture" -body {
        set tree [failed_step picture_$name]
        put [file join $tree doc picture.py] "import sys\nopen(png, 'w').write('not a picture')\nsys.exit($code)\n"
        set before [snapshot [file join $tree doc]]
        lassign [make_in $tree {} picture] status output
        list $status [lsearch -all -inline -not -glob [changed $before [snapshot [file join $tree doc]]] "changed /picture.py"]
    } -result {1 {}}
}

test input-make-kit-picture-good {the picture script of the project replaces the picture with a PNG file} -body {
    set tree [failed_step picture_good]
    set picture [file join $tree doc hopcoil_vco.png]
    file delete $picture
    lassign [make_in $tree {} picture] status output
    set channel [open $picture rb]
    set head [read $channel 8]
    close $channel
    list $status [binary encode hex $head] [glob -nocomplain -directory [file join $tree build] *.part.png]
} -result {0 89504e470d0a1a0a {}}

# Stand in for Magic with a script that writes a given file as the layout
foreach {name written pattern} [list empty "" "*is empty*" other_cell [file join $root build gds hopcoil_vco_fixcap.gds] \
        "*holds no cell hopcoil_spiral*hopcoil_vco_fixcap*"] {
    test input-make-kit-gds-$name "a layout step that writes a GDS of the wrong kind ($name) keeps the earlier GDS" -body {
        set tree [failed_step gds_$name]
        set fake [file join $tree fake_magic]
        if {$written eq ""} {
            put $fake "#!/bin/sh\n: > \"\$HOPCOIL_GDS\"\n" 0755
        } else {
            put $fake "#!/bin/sh\ncp '$written' \"\$HOPCOIL_GDS\"\n" 0755
        }
        freshen [file join $tree layout spiral.tcl]
        set before [snapshot [file join $tree build gds]]
        lassign [make_in $tree {} MAGIC=$fake build/gds/hopcoil_spiral.gds] status output
        list $status [string match $pattern $output] [lsearch -all -inline -not -regexp \
            [changed $before [snapshot [file join $tree build gds]]] {^(new|changed) /hopcoil_spiral\.(part\.gds|magic\.log)$}]
    } -result {1 1 {}}
}

cleanupTests
