# Layout generator tests

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch generators]
set sizes_path [file join $root build sizes.tcl]
set sizes [hopcoil::sizes::read $sizes_path]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Write a copy of the size file with one line dropped or replaced
proc variant {name block key {value ""}} {
    set lines {}
    foreach line [split [hopcoil::slurp $::sizes_path SIZES test] \n] {
        if {[string match "set $block\($key\) *" $line]} {
            if {$value eq ""} {
                continue
            }
            set line "set $block\($key\) $value"
        }
        lappend lines $line
    }
    set path [file join $::folder $name.tcl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run one generator in Magic on a size file
proc generate {generator sizes_path} {
    set gds [file join $::folder [file rootname [file tail $sizes_path]].gds]
    file delete $gds
    set environment [list HOPCOIL_SIZES=$sizes_path HOPCOIL_GDS=$gds \
        HOPCOIL_SPIRAL_GDS=[file join $::root build gds hopcoil_spiral.gds]]
    if {$generator in {spiral vco}} {
        set script [file join $::root layout $generator.tcl]
    } else {
        set script [file join $::root layout block.tcl]
        lappend environment HOPCOIL_BLOCK=$generator
    }
    set status [catch {exec env {*}$environment magic -dnull -noconsole -rcfile $::rc $script < /dev/null 2>@1} output]
    return [list $status $output [file exists $gds]]
}

# Pick one size that each generator reads
set keys {
    spiral {spiral w}
    pair {vco pair_w}
    tail {vco tail_nf}
    varactor {vco var_w}
    bank {vco bank_cap_w}
    fixcap {vco fix_cap_w}
    clamp {vco clamp_w}
    bias {vco bias_l}
    buffer {vco buf_cap_w}
    vco {vco gap_um}
}

dict for {generator pick} $keys {
    lassign $pick block key
    puts "generator $generator without $block\($key\), then with it garbled"
    test generators-$generator-missing "layout/$generator stops on a missing $block\($key\)" -body {
        lassign [generate $generator [variant $generator-missing $block $key]] status output written
        list $status [string match "*has no $block\($key\)*" $output] $written
    } -result {1 1 0}
    test generators-$generator-garbled "layout/$generator stops on a garbled $block\($key\)" -body {
        lassign [generate $generator [variant $generator-garbled $block $key 6.69x]] status output written
        list $status [string match "*$block\($key\)*6.69x*" $output] $written
    } -result {1 1 0}
}

test generators-pair-odd {the pair stops on an odd finger count, which can't share its drains} -body {
    lassign [generate pair [variant pair-odd vco pair_nf 19]] status output written
    list $status [string match "*vco(pair_nf) must be even*19*" $output] $written
} -result {1 1 0}

test generators-bias-width {the bias stops on a width the kit's res_high_po lacks} -body {
    lassign [generate bias [variant bias-width vco bias_w 1.2]] status output written
    list $status [string match "*vco(bias_w) = 1.2*res_high_po*" $output] $written
} -result {1 1 0}

test generators-off-grid {a finger width off the generators' 0.01 um grid stops the pair} -body {
    set width [format %.6g [expr {3.005 * [dict get $sizes vco pair_nf]}]]
    lassign [generate pair [variant pair-off-grid vco pair_w $width]] status output written
    list $status [string match "*w = 3.005 um is off the 0.01 um grid*" $output] $written
} -result {1 1 0}

test generators-negative {a negative size stops the generator with its name} -body {
    lassign [generate clamp [variant clamp-negative vco clamp_w -35]] status output written
    list $status [string match "*vco(clamp_w)*positive*-35*" $output] $written
} -result {1 1 0}

# Check the GDS cell test that make runs before it renames a layout
proc has_cell {path cell} {
    set status [catch {exec tclsh [file join $::root layout has_cell.tcl] $path $cell 2>@1} output]
    return [list $status $output]
}

test generators-has-cell {the built top cell is found in its GDS} -body {
    lindex [has_cell [file join $root build gds hopcoil_vco.gds] hopcoil_vco] 0
} -result 0

test generators-has-cell-other {a GDS without the named cell fails} -body {
    lassign [has_cell [file join $root build gds hopcoil_spiral.gds] hopcoil_vco] status output
    list $status [string match "*holds no cell hopcoil_vco*" $output]
} -result {1 1}

test generators-has-cell-empty {an empty file fails} -body {
    set path [file join $folder empty.gds]
    close [open $path w]
    lassign [has_cell $path hopcoil_vco] status output
    list $status [string match "*empty or too short*" $output]
} -result {1 1}

test generators-has-cell-text {a text file fails} -body {
    set path [file join $folder text.gds]
    set channel [open $path w]
    puts $channel "not a stream file"
    close $channel
    lassign [has_cell $path hopcoil_vco] status output
    list $status [string match "*does not start with a GDS header*" $output]
} -result {1 1}

test generators-has-cell-cut {a GDS cut short fails} -body {
    set source [open [file join $root build gds hopcoil_spiral.gds] rb]
    set data [read $source 2000]
    close $source
    set path [file join $folder cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    lassign [has_cell $path hopcoil_spiral] status output
    list $status [string match "*broken record*" $output]
} -result {1 1}

test generators-has-cell-missing {a missing file fails} -body {
    lassign [has_cell [file join $folder absent.gds] hopcoil_vco] status output
    list $status [string match "*cannot read*absent.gds*" $output]
} -result {1 1}

# Make a block from a broken size file into a scratch folder
proc make_block {name sizes_path {kit ""}} {
    set dir [file join $::folder make_$name]
    file delete -force $dir
    set environment {}
    if {$kit ne ""} {
        lappend environment PDK_ROOT=$kit
    }
    set status [catch {exec env {*}$environment make -C $::root GDS_DIR=$dir SIZES=$sizes_path \
        $dir/hopcoil_vco_pair.gds < /dev/null 2>@1} output]
    return [list $status [glob -nocomplain -directory $dir *.gds]]
}

test generators-make-missing {make leaves no GDS when the generator stops} -body {
    make_block missing [variant make-missing vco pair_w]
} -result {1 {}}

test generators-make-nokit {make leaves no GDS when PDK_ROOT holds no kit with Magic's technology} -body {
    make_block nokit $sizes_path [file join $root tests cases brokenkit]
} -result {1 {}}

test generators-make-good {make renames the block's GDS once its cell is there} -body {
    lassign [make_block good $sizes_path] status files
    list $status [lmap file $files {file tail $file}]
} -result {0 hopcoil_vco_pair.gds}

cleanupTests
