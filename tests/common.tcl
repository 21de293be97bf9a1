# Shared set-up of the test files

package require tcltest
namespace import ::tcltest::*
eval ::tcltest::configure $argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require hopcoil

# Make a scratch folder under build/ for one test file
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Run the command line and return its exit status and output
proc hopcoil_run {args} {
    set status [catch {exec [file join $::root bin hopcoil] {*}$args 2>@1} output]
    return [list $status $output]
}

# Compare a number with a reference within a relative tolerance
proc near {got want tolerance} {
    if {![string is double -strict $got]} {
        return "got '$got', not a number"
    }
    set off [expr {abs($got - $want) / abs($want)}]
    if {$off <= $tolerance} {
        return ok
    }
    return [format "got %.6g, want %.6g within %.3g%% (off by %.3g%%)" $got $want \
        [expr {$tolerance * 100}] [expr {$off * 100}]]
}

# Give a VCO bench at one corner, tt unless named, the environment that signoff gives it
#
# The folder gets a .spiceinit that selects the kit's compatibility
# mode, as signoff's runs do, and the corner's model header.
proc bench_environment {dir {name tt}} {
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set corners [hopcoil::corners::read [file join $::root signoff hopcoil.limits.toml]]
    set corner [hopcoil::corners::find $corners $name]
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel [hopcoil::corners::header $corner]
    close $channel
    return [list SPICE_USERINIT_DIR=$dir SIGNOFF_NETLIST=[file join $::root build spice hopcoil_vco.spice] \
        SIGNOFF_HEADER=$header SIGNOFF_DIR=$dir SIGNOFF_CORNER=$name SIGNOFF_TEMP=[dict get $corner temp] \
        SIGNOFF_VDD=[dict get $corner vdd] SIGNOFF_RES=[string map {nom typ} [dict get $corner res]] \
        SIGNOFF_CAP=[string map {nom typ} [dict get $corner cap]] HOPCOIL_SIZES=[file join $::root build sizes.tcl] \
        HOPCOIL_SPIRAL=sizes]
}

# Copy the sources and the built outputs into a scratch tree that make finds made
#
# cp -a keeps every mtime, and make -t then marks each target as made, so
# that a test of the Makefile waits for no sizing and no layout. Every
# mtime is then moved 100 s back, so that a test can make a source newer
# than its targets and still older than what make writes next. A tie left
# by the whole seconds counts as made, as before.
proc built_tree {name} {
    set folder [scratch $name]
    foreach part {Makefile bin hopcoil layout design rtl signoff doc views} {
        exec cp -a [file join $::root $part] $folder
    }
    file mkdir [file join $folder tests] [file join $folder build]
    foreach part {cases fixtures} {
        exec cp -a [file join $::root tests $part] [file join $folder tests]
    }
    foreach part {sizes.tcl spice gds cosim veriloga lef} {
        set path [file join $::root build $part]
        if {![file exists $path]} {
            error "built_tree: $path is missing, so run make in $::root first"
        }
        exec cp -a $path [file join $folder build]
    }
    exec make -C $folder -t
    foreach {path data} [snapshot $folder] {
        set path $folder$path
        file mtime $path [expr {[file mtime $path] - 100}]
    }
    return $folder
}

# Record the mtime and contents of every file under a folder
proc snapshot {folder} {
    set files [dict create]
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending dir]
        foreach path [lsort [glob -nocomplain -directory $dir *]] {
            if {[file isdirectory $path]} {
                lappend pending $path
                continue
            }
            set channel [open $path rb]
            set data [read $channel]
            close $channel
            dict set files [string range $path [string length $folder] end] [list [file mtime $path] $data]
        }
    }
    return $files
}

# List the files that differ between two snapshots
proc changed {before after} {
    set names {}
    foreach name [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
        if {![dict exists $before $name]} {
            lappend names "new $name"
        } elseif {![dict exists $after $name]} {
            lappend names "gone $name"
        } elseif {[dict get $before $name] ne [dict get $after $name]} {
            lappend names "changed $name"
        }
    }
    return $names
}
