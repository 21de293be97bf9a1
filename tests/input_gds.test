# Bad GDS files given to check-layout and to make's cell test

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch input_gds]
set sizes_path [file join $root build sizes.tcl]
set spiral_gds [file join $root build gds hopcoil_spiral.gds]
set vco_gds [file join $root build gds hopcoil_vco.gds]

# Write a scratch file with the given bytes
proc written {name bytes} {
    set path [file join $::folder $name]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# Run check-layout on one GDS and match its output
proc check_says {gds patterns args} {
    lassign [hopcoil_run check-layout -gds $gds -sizes $::sizes_path {*}$args] status output
    return [list [expr {$status != 0}] {*}[lmap pattern $patterns {string match $pattern $output}]]
}

# Run make's cell test on one GDS and match its output
proc has_cell_says {gds cell patterns} {
    set status [catch {exec tclsh [file join $::root layout has_cell.tcl] $gds $cell 2>@1} output]
    return [list $status {*}[lmap pattern $patterns {string match $pattern $output}]]
}

puts "writing the bad GDS files into $folder"
set empty [written empty.gds ""]
set text [written text.gds "not a stream file\n"]
set odd_header [written odd_header.gds [binary format H* 000600030005000404000000]]
set no_cells [written no_cells.gds [binary format H* 00060002025800040400]]
file mkdir [file join $folder folder.gds]

test input-gds-empty {an empty file is called empty} -body {
    check_says $empty {"*empty.gds is empty*" "*met5*" "*spiral*"}
} -result {1 1 0 0}

test input-gds-text {a text file is called not a GDS} -body {
    check_says $text {"*text.gds is not a GDS stream file*" "*met5*" "*spiral*"}
} -result {1 1 0 0}

test input-gds-other-cell {a GDS without the named cell names it and the cells it holds} -body {
    check_says $spiral_gds {"*hopcoil_spiral.gds has no cell hopcoil_vco*hopcoil_spiral*" "*met5*"} -cell hopcoil_vco
} -result {1 1 0}

test input-gds-inner-cells {a missing cell is listed against every cell, not only the top cells} -body {
    check_says $vco_gds {"*has no cell hopcoil_vco_pai *" "*hopcoil_vco_pair*" "*hopcoil_vco_varactor*"} -cell hopcoil_vco_pai
} -result {1 1 1 1}

test input-gds-folder {a folder given as the GDS is named} -body {
    check_says [file join $folder folder.gds] {"*folder.gds is a folder, not a GDS file*" "*met5*"}
} -result {1 1 0}

# Give make's cell test the same files
test input-has-cell-empty {make's cell test calls an empty file empty} -body {
    has_cell_says $empty hopcoil_spiral {"*empty.gds is empty*"}
} -result {1 1}

test input-has-cell-text {make's cell test calls a text file not a GDS} -body {
    has_cell_says $text hopcoil_spiral {"*text.gds does not start with a GDS header*"}
} -result {1 1}

test input-has-cell-odd-header {make's cell test refuses a HEADER record of the wrong form} -body {
    has_cell_says $odd_header hopcoil_spiral {"*odd_header.gds does not start with a GDS header*"}
} -result {1 1}

test input-has-cell-none {make's cell test says when a GDS holds no cell at all} -body {
    has_cell_says $no_cells hopcoil_spiral {"*no_cells.gds holds no cell at all*"}
} -result {1 1}

test input-has-cell-other {make's cell test names the missing cell and the cells the file holds} -body {
    has_cell_says $vco_gds hopcoil_vco_pai {"*holds no cell hopcoil_vco_pai*hopcoil_vco_pair*"}
} -result {1 1}

test input-has-cell-folder {make's cell test names a folder without a trace} -body {
    has_cell_says [file join $folder folder.gds] hopcoil_spiral {"*folder.gds is not a file*" "*illegal operation*"}
} -result {1 1 0}

cleanupTests
