# Sizing values given to make

source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_root $env(PDK_ROOT)
puts "input_make_values: copying the built tree"
set tree [built_tree input_make_values]
set sizes [file join $tree build sizes.tcl]
set record [file join $tree build sizes.values]

# Ask make whether the size file is made, with extra environment settings and variables
proc made {environment args} {
    set status [catch {exec env {*}$environment make -C $::tree -q {*}$args build/sizes.tcl < /dev/null 2>@1} output]
    return $status
}

# Mark the tree as made with the default values
proc mark {} {
    exec make -C $::tree -t < /dev/null
}

test input-make-values-same {the built tree is made with the values it was built with} -body {
    list [made {}] [made {}]
} -result {0 0}

test input-make-values-record-kept {asking again leaves the record of the values as it was} -body {
    set before [snapshot [file join $tree build]]
    made {}
    changed $before [snapshot [file join $tree build]]
} -result {}

test input-make-values-issue {INDUCTANCE=3e-9 MAX_SIDE=150 FREQ=5e9 remakes the size file with them} -body {
    mark
    set status [made {} INDUCTANCE=3e-9 MAX_SIDE=150 FREQ=5e9]
    set dry [catch {exec make -C $tree -n INDUCTANCE=3e-9 MAX_SIDE=150 FREQ=5e9 build/sizes.tcl < /dev/null 2>@1} output]
    list $status $dry [string match "*bin/hopcoil spiral -freq 5e9 -inductance 3e-9 -max-side 150 *" $output]
} -result {1 0 1}

# Change one value at a time
foreach {name value} {FREQ 2.5e9 INDUCTANCE 7.1e-9 MAX_SIDE 251} {
    test input-make-values-$name "$name=$value alone remakes the size file" -body {
        mark
        list [made {}] [made {} $name=$value]
    } -result {0 1}
}

test input-make-values-pdk {another kit remakes the size file} -body {
    mark
    set kits [file join $tree kits]
    foreach file {magic/nokit.magicrc xschem/xschemrc} {
        file mkdir [file dirname [file join $kits nokit libs.tech $file]]
        close [open [file join $kits nokit libs.tech $file] w]
    }
    list [made {}] [made [list PDK_ROOT=$kits PDK=nokit]]
} -result {0 1}

test input-make-values-same-kit {the same kit reached through a link does not remake the size file} -body {
    mark
    set link [file join $tree link]
    file delete $link
    file link -symbolic $link $kit_root
    list [made [list PDK_ROOT=$link]] [made [list PDK_ROOT=$kit_root/]]
} -result {0 0}

# Give make a garbled record and a missing one
test input-make-values-garbled-record {a garbled record of the values remakes the size file} -body {
    mark
    set channel [open $record w]
    puts $channel "FREQ=2.4e"
    close $channel
    made {}
} -result 1

test input-make-values-missing-record {a missing record of the values remakes the size file} -body {
    mark
    file delete $record
    made {}
} -result 1

test input-make-values-garbled {FREQ=abc stops the sizing, names -freq and keeps the size file} -body {
    mark
    set before [snapshot [file join $tree build]]
    set status [catch {exec make -C $tree FREQ=abc build/sizes.tcl < /dev/null 2>@1} output]
    list $status [string match "*-freq*abc*" $output] \
        [lsearch -all -inline -not -regexp [changed $before [snapshot [file join $tree build]]] {^(new|changed) /sizes\.values}]
} -result {1 1 {}}

# Clean the tree last, since every earlier case needs it built
test input-make-values-after-clean {make clean before the record in the same run writes the record again} -body {
    mark
    set channel [open $record r]
    set before [read $channel]
    close $channel
    set status [catch {exec make -C $tree clean build/sizes.values < /dev/null 2>@1} output]
    set channel [open $record r]
    set after [read $channel]
    close $channel
    list $status [file exists [file join $tree build gds]] [expr {$after eq $before}] [string match "FREQ=2.4e9 *" $after]
} -result {0 0 1 1}

cleanupTests
