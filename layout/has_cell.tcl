# Check that a GDS file holds a cell

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require hopcoil

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/has_cell.tcl GDS CELL"
    exit 2
}
lassign $argv path cell
if {[catch {hopcoil::gds::cells $path} names]} {
    puts stderr $names
    exit 1
}
if {[llength $names] == 0} {
    puts stderr "gds: $path holds no cell at all, so none named $cell"
    exit 1
}
if {$cell ni $names} {
    puts stderr "gds: $path holds no cell $cell (it holds [join $names {, }])"
    exit 1
}
