# Seeded random source

namespace eval hopcoil::random {
    namespace export new uniform integer
    variable mask 0xFFFFFFFFFFFFFFFF
}

proc hopcoil::random::fail {message} {
    return -code error -errorcode {HOPCOIL RANDOM} $message
}

# Make the state of a generator from a whole-number seed
proc hopcoil::random::new {seed} {
    variable mask
    if {![string is entier -strict $seed] || $seed < 0} {
        fail "random: seed must be a whole number of 0 or more, not '$seed'"
    }
    return [expr {$seed & $mask}]
}

# Step a generator and return its next 64-bit word
#
# The step is splitmix64 in exact integer arithmetic, so a seed gives
# the same words on every machine and Tcl build.
proc hopcoil::random::word {stateVar} {
    variable mask
    upvar $stateVar state
    set state [expr {($state + 0x9E3779B97F4A7C15) & $mask}]
    set z $state
    set z [expr {(($z ^ ($z >> 30)) * 0xBF58476D1CE4E5B9) & $mask}]
    set z [expr {(($z ^ ($z >> 27)) * 0x94D049BB133111EB) & $mask}]
    return [expr {$z ^ ($z >> 31)}]
}

# Draw a number strictly between 0 and 1
proc hopcoil::random::uniform {stateVar} {
    upvar $stateVar state
    return [expr {(([word state] >> 11) + 0.5) / 9007199254740992.0}]
}

# Draw a whole number from low to high, both included
proc hopcoil::random::integer {stateVar low high} {
    upvar $stateVar state
    if {$high < $low} {
        fail "random: empty range from $low to $high"
    }
    return [expr {$low + int(floor([uniform state] * ($high - $low + 1)))}]
}
