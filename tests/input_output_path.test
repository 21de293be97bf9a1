# Bad input: output paths that cannot be written, caught before the work
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_output_path]
set sizes [file join $work sizes.tcl]
hopcoil::sizes::write $sizes "tests/input_output_path.test" \
    [dict create spiral [dict create N 4 Z 16 L1 230 L2 230 w 13.6 s 1.6 freq 2.4e9]]
set blocker [file join $work blocker]
close [open $blocker w]

# Name the three kinds of path that cannot be written
set paths [dict create missing [file join $work absent out.tcl] file_parent [file join $blocker out.tcl] \
    read_only [file join /proc hopcoil_out.tcl]]

# Run a command and return whether it failed quickly, naming the path
proc quick_refusal {path args} {
    set started [clock milliseconds]
    lassign [hopcoil_run {*}$args] status output
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts "[lindex $args 0] into $path: exit $status after $seconds s: [lindex [split $output \n] 0]"
    list [expr {$status != 0}] [expr {$seconds < 5}] [string match "*$path*" $output] [string match "*while executing*" $output]
}

dict for {kind path} $paths {
    test input-output-spiral-$kind "spiral refuses an output path ($kind) before the search" -body {
        quick_refusal $path spiral -inductance 7e-9 -max-side 250 -out $path
    } -result {1 1 1 0}

    test input-output-netlist-$kind "netlist refuses an output path ($kind)" -body {
        quick_refusal $path netlist -sizes $sizes -out $path
    } -result {1 1 1 0}
}

# Run the tank as an unprivileged user on a size file in a read-only folder, since root writes anywhere
test input-output-tank-read-only "tank refuses a size file it cannot write back before the sizing" -body {
    set folder [file join $work locked]
    file mkdir $folder
    file copy -force $sizes [file join $folder sizes.tcl]
    file attributes $folder -permissions 0555
    file attributes $work -permissions 0755
    set started [clock milliseconds]
    set status [catch {exec setpriv --reuid 65534 --regid 65534 --clear-groups [file join $root bin hopcoil] tank \
        -sizes [file join $folder sizes.tcl] -limits [file join $root signoff hopcoil.limits.toml] \
        -config [file join $root signoff hopcoil.toml] -root [file join $work characterise] 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    file attributes $folder -permissions 0755
    puts "tank into $folder: exit $status after $seconds s: [lindex [split $output \n] 0]"
    list [expr {$status != 0}] [expr {$seconds < 20}] [string match "*-sizes*$folder*" $output] [string match "*while executing*" $output]
} -result {1 1 1 0}

test input-output-tank-missing "tank refuses a size file in a missing folder" -body {
    quick_refusal [dict get $paths missing] tank -sizes [dict get $paths missing]
} -result {1 1 1 0}

cleanupTests
