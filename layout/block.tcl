# One VCO block drawn on its own

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hopcoil
source [file join $root layout lib.tcl]

if {[catch {
    foreach name {HOPCOIL_BLOCK HOPCOIL_GDS} {
        if {![info exists env($name)] || $env($name) eq ""} {
            lay::fail "$name is not set"
        }
    }
    set block $env(HOPCOIL_BLOCK)
    set source [file join $root layout $block.tcl]
    if {![file readable $source]} {
        lay::fail "no generator layout/$block.tcl for the block '$block'"
    }
    source $source
    set sizes_path [expr {[info exists env(HOPCOIL_SIZES)] ? $env(HOPCOIL_SIZES) : "build/sizes.tcl"}]
    lay::read_sizes $sizes_path

    drc off
    snap internal
    set drawn [blocks::$block]
    lay::write [dict get $drawn cell] $env(HOPCOIL_GDS)
} message]} {
    puts stderr "layout/block.tcl: $message"
    if {[info exists env(HOPCOIL_TRACE)]} { puts stderr $errorInfo }
    exit 1
}
quit -noprompt
