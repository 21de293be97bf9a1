# hopcoil package loader

package require Tcl 8.6

namespace eval hopcoil {
    variable home [file dirname [file normalize [info script]]]
}

# Read a whole text file or fail with the caller's error code
proc hopcoil::slurp {path code who} {
    if {![file readable $path]} {
        return -code error -errorcode [list HOPCOIL $code] "$who: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Test for a finite number, which string is double alone does not
proc hopcoil::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

foreach part {stack geometry greenhouse model random constraints netlist grid genetic sizes layoutcheck corners characterise tank cosim gds} {
    source [file join $hopcoil::home $part.tcl]
}

package provide hopcoil 0.1
