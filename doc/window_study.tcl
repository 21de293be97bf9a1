# Window study of the band-select FSM

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require hopcoil

# Read one band table
proc bands {path} {
    set freqs {}
    foreach line [lrange [split [string trim [hopcoil::slurp $path STATES study]] \n] 1 end] {
        lassign $line state code tune f
        if {![hopcoil::finite $f]} {
            error "garbled line in $path: $line"
        }
        lappend freqs [expr {$f * 1e9}]
    }
    return $freqs
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh doc/window_study.tcl TUNE_STATES...
Give the tune_states.txt of a tune bench run in its cal mode at each corner."
    exit 2
}
set root [file dirname [file dirname [file normalize [info script]]]]
set settings [hopcoil::cosim::settings [file join $root rtl band_select.tcl]]
set tables [lmap path $argv {bands $path}]
set grid {}
for {set f 2.30e9} {$f <= 2.5001e9} {set f [expr {$f + 2e6}]} {
    lappend grid $f
}

# Judge each pair of windows at every corner
#
# The worst error is taken at the three targets of the rows and over
# targets from 2.30 to 2.50 GHz in steps of 2 MHz.
foreach {full short} {17 6 17 8 21 8 23 10 25 8 25 10 27 10} {
    set trial [dict replace $settings WINDOW $full SHORT $short]
    set rows {}
    foreach targets [list {2.30e9 2.40e9 2.50e9} $grid] {
        set worst 0.0
        foreach freqs $tables {
            set worst [expr {max($worst, [lindex [hopcoil::cosim::worst $trial $freqs $targets] 0])}]
        }
        lappend rows [format %.2f $worst]
    }
    puts [format "WINDOW %2d SHORT %2d search %3d ns: worst %s%% at the three targets, %s%% over any target" \
        $full $short [expr {round([hopcoil::cosim::cycles $trial] * [dict get $settings ref_period_ns])}] {*}$rows]
}
