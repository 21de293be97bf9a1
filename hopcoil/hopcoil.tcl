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

# Check that a file can be written before the work that makes it
#
# The folder must exist and take a new file, and the path must not be a
# folder. A probe file is made and removed, because the permission bits
# alone do not say whether a process run by root can write.
proc hopcoil::writable {path code who} {
    set folder [file dirname [file normalize $path]]
    if {[file isdirectory $path]} {
        return -code error -errorcode [list HOPCOIL $code] "$who: $path is a folder, not a file"
    }
    if {![file exists $folder]} {
        return -code error -errorcode [list HOPCOIL $code] "$who: cannot write $path, because its folder $folder does not exist"
    }
    if {![file isdirectory $folder]} {
        return -code error -errorcode [list HOPCOIL $code] "$who: cannot write $path, because $folder is a file, not a folder"
    }
    set probe [file join $folder .hopcoil-probe-[pid]]
    if {[catch {close [open $probe w]; file delete $probe} message]} {
        return -code error -errorcode [list HOPCOIL $code] "$who: cannot write in the folder of $path: $message"
    }
    return $path
}

# Write a whole text file through a temporary name
proc hopcoil::write_file {path text code who} {
    writable $path $code $who
    set part $path.part-[pid]
    if {[catch {
        set channel [open $part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $part $path
    } message]} {
        catch {close $channel}
        file delete -force $part
        return -code error -errorcode [list HOPCOIL $code] "$who: cannot write $path: $message"
    }
    return $path
}

# Name the kit in use: the one chosen, else PDK in the environment, else sky130A
proc hopcoil::kit {} {
    variable kit
    if {[info exists kit]} {
        return $kit
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        return $::env(PDK)
    }
    return sky130A
}

# Choose the kit that every reader of the package takes
proc hopcoil::use_kit {name} {
    variable kit $name
}

# Test for a finite number, which string is double alone does not
proc hopcoil::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

foreach part {stack geometry greenhouse model random constraints netlist grid genetic sizes layoutcheck corners characterise tank cosim gds} {
    source [file join $hopcoil::home $part.tcl]
}

package provide hopcoil 0.1
