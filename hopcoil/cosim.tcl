# Settings of the band-select FSM

namespace eval hopcoil::cosim {
    variable keys {RATIO BOTH_EDGES WINDOW SHORT SHORT_STEPS SETTLE CLOSE WIDTH}
}

proc hopcoil::cosim::fail {message} {
    return -code error -errorcode {HOPCOIL COSIM} $message
}

# Read and check the settings
proc hopcoil::cosim::settings {path} {
    variable keys
    set all [hopcoil::sizes::read $path 0]
    if {![dict exists $all cosim]} {
        fail "cosim: $path sets no cosim(...)"
    }
    set settings [dict get $all cosim]
    foreach key [concat $keys ref_period_ns] {
        if {![dict exists $settings $key]} {
            fail "cosim: $path has no cosim($key)"
        }
    }
    foreach key [dict keys $settings] {
        if {$key ni $keys && $key ne "ref_period_ns"} {
            fail "cosim: $path sets cosim($key), which the FSM does not have"
        }
    }
    foreach key $keys {
        if {![string is integer -strict [dict get $settings $key]] || [dict get $settings $key] < 0} {
            fail "cosim: cosim($key) in $path is not a whole number: [dict get $settings $key]"
        }
    }
    set ratio [dict get $settings RATIO]
    if {$ratio < 1 || ($ratio > 1 && $ratio % 2 != 0)} {
        fail "cosim: cosim(RATIO) in $path must be 1 or even, not $ratio"
    }
    if {[dict get $settings BOTH_EDGES] ni {0 1}} {
        fail "cosim: cosim(BOTH_EDGES) in $path must be 0 or 1"
    }
    foreach key {WINDOW SHORT SETTLE CLOSE} {
        if {[dict get $settings $key] < 1 || [dict get $settings $key] > 65535} {
            fail "cosim: cosim($key) in $path must count 1 to 65535 reference cycles"
        }
    }
    if {[dict get $settings SHORT_STEPS] > 4} {
        fail "cosim: cosim(SHORT_STEPS) in $path must be 0 to 4"
    }
    if {[dict get $settings WIDTH] < 2 || [dict get $settings WIDTH] > 30} {
        fail "cosim: cosim(WIDTH) in $path must be 2 to 30 bits"
    }
    if {[dict get $settings ref_period_ns] <= 0} {
        fail "cosim: cosim(ref_period_ns) in $path must be positive"
    }
    return $settings
}

# Write Verilator's parameter options
proc hopcoil::cosim::flags {settings} {
    variable keys
    return [join [lmap key [lsort $keys] {format -G%s=%s $key [dict get $settings $key]}]]
}

# Count edges of a frequency over the full window
proc hopcoil::cosim::edges {settings f_hz} {
    set per [expr {[dict get $settings BOTH_EDGES] ? 2.0 : 1.0}]
    return [expr {$f_hz * $per / [dict get $settings RATIO] * [dict get $settings WINDOW] \
        * [dict get $settings ref_period_ns] * 1e-9}]
}

# Turn a target frequency into the target count
proc hopcoil::cosim::target {settings f_hz} {
    if {![hopcoil::finite $f_hz] || $f_hz <= 0} {
        fail "cosim: the target frequency '$f_hz' is not a positive number"
    }
    set count [expr {round([edges $settings $f_hz])}]
    set most [expr {(1 << [dict get $settings WIDTH]) - 1}]
    if {$count < 1 || $count > $most} {
        fail [format "cosim: a target of %.6g GHz counts %d edges, outside 1 to %d for a width of %d bits" \
            [expr {$f_hz / 1e9}] $count $most [dict get $settings WIDTH]]
    }
    return $count
}

# Count the reference cycles that start and the reset's release spend in their synchronisers
proc hopcoil::cosim::latency {} {
    return 2
}

# Count the reference cycles from the first edge that samples start high to done
proc hopcoil::cosim::cycles {settings} {
    set total [latency]
    for {set step 0} {$step < 6} {incr step} {
        set window [expr {$step < [dict get $settings SHORT_STEPS] ? [dict get $settings SHORT] : [dict get $settings WINDOW]}]
        incr total [expr {[dict get $settings SETTLE] + $window + [dict get $settings CLOSE]}]
    }
    return $total
}

# Scale the bench's settings to silicon's behind a prescaler of 16
#
# Silicon counts rising edges only at a ratio of 16, so each cycle of
# its reference must last twice as long for the counts to stay equal.
proc hopcoil::cosim::silicon {settings} {
    set scale [expr {16 / [dict get $settings RATIO]}]
    dict set settings RATIO 16
    set both [dict get $settings BOTH_EDGES]
    dict set settings BOTH_EDGES 0
    foreach key {WINDOW SHORT SETTLE CLOSE} {
        dict set settings $key [expr {[dict get $settings $key] * $scale}]
    }
    dict set settings ref_period_ns [expr {[dict get $settings ref_period_ns] * (1 + $both)}]
    return $settings
}

# List the counts that a window can read
#
# The gate spans a whole number of reference cycles, so a window counts
# the edges that fall in it, one below or one above their mean.
proc hopcoil::cosim::readings {settings f_hz cycles} {
    set mean [expr {[edges $settings $f_hz] * $cycles / [dict get $settings WINDOW]}]
    set low [expr {int(floor($mean))}]
    set high [expr {int(ceil($mean))}]
    return [lsort -unique -integer [list $low $high]]
}

# Find every code that the FSM can settle on
#
# Each count may read either way round its mean, so the search follows
# every reading and the result is the set of codes it can end on.
proc hopcoil::cosim::outcomes {settings freqs target_hz} {
    if {[llength $freqs] != 16} {
        fail "cosim: the band table holds [llength $freqs] frequencies, not 16"
    }
    foreach f $freqs {
        if {![hopcoil::finite $f] || $f <= 0} {
            fail "cosim: the band table holds '$f', which is not a positive frequency"
        }
    }
    set count [target $settings $target_hz]
    set found {}
    set paths [list {0 0 8}]
    while {[llength $paths] > 0} {
        set paths [lassign $paths path]
        lassign $path step code trial
        set window [expr {$step < [dict get $settings SHORT_STEPS] ? [dict get $settings SHORT] : [dict get $settings WINDOW]}]
        foreach reading [readings $settings [lindex $freqs $trial] $window] {
            set kept [expr {$reading * [dict get $settings WINDOW] > $count * $window ? $trial : $code}]
            if {$step < 3} {
                lappend paths [list [expr {$step + 1}] $kept [expr {$kept | (4 >> $step)}]]
            } else {
                lappend found $kept
            }
        }
    }
    set settled {}
    foreach code [lsort -unique -integer $found] {
        foreach reading [readings $settings [lindex $freqs $code] [dict get $settings WINDOW]] {
            if {$reading > $count} {
                set other [expr {$code == 15 ? 14 : $code + 1}]
            } else {
                set other [expr {$code == 0 ? 1 : $code - 1}]
            }
            foreach second [readings $settings [lindex $freqs $other] [dict get $settings WINDOW]] {
                set near [expr {abs($reading - $count)}]
                set far [expr {abs($second - $count)}]
                lappend settled [expr {$far < $near || ($far == $near && $other < $code) ? $other : $code}]
            }
        }
    }
    return [lsort -unique -integer $settled]
}

# Find the worst error over a list of targets
#
# Returns the error in percent, the target and the code that give it.
proc hopcoil::cosim::worst {settings freqs targets} {
    set worst {}
    foreach target $targets {
        foreach code [outcomes $settings $freqs $target] {
            set error [expr {100.0 * abs([lindex $freqs $code] - $target) / $target}]
            if {$worst eq "" || $error > [lindex $worst 0]} {
                set worst [list $error $target $code]
            }
        }
    }
    if {$worst eq ""} {
        fail "cosim: no target to judge"
    }
    return $worst
}
