# Constraint set of a spiral search

namespace eval hopcoil::constraints {
    namespace export new describe check options
    variable defaults {-freq 2.4e9 -inductance "" -tolerance 0.02 -max_side "" -min_width 0 -min_space 0 -bounds {}}
    # Name, unit scale and unit of each element bound
    variable elements {rs 1 ohm Rs cs 1e15 fF Cs csi 1e15 fF CSi cox 1e15 fF Cox rsi 1 ohm RSi}
}

proc hopcoil::constraints::fail {who message} {
    return -code error -errorcode [list HOPCOIL [string toupper $who]] "$who: $message"
}

# Bounds on the elements from section 4 of the reference paper
proc hopcoil::constraints::paper_bounds {} {
    return {rs 15 cs 30e-15 csi 80e-15 cox 180e-15 rsi 500}
}

# Split search options into the constraint part and the rest
proc hopcoil::constraints::options {who own arguments} {
    variable defaults
    if {[llength $arguments] % 2 != 0} {
        fail $who "options must come in pairs: $arguments"
    }
    set mine {}
    set rest $own
    foreach {name value} $arguments {
        if {[dict exists $defaults $name]} {
            dict set mine $name $value
        } elseif {[dict exists $own $name]} {
            dict set rest $name $value
        } else {
            fail $who "unknown option '$name' (known: [join [lsort [concat [dict keys $defaults] [dict keys $own]]] {, }])"
        }
    }
    return [list $mine $rest]
}

# Make a constraint set from the options of a search
proc hopcoil::constraints::new {who process options} {
    variable defaults
    variable elements
    set options [dict merge $defaults $options]
    foreach name {-inductance -max_side} {
        if {[dict get $options $name] eq ""} {
            fail $who "$name is required"
        }
    }
    foreach name {-freq -inductance -tolerance -max_side} {
        set value [dict get $options $name]
        if {![hopcoil::finite $value] || $value <= 0} {
            fail $who "$name must be a positive number, not '$value'"
        }
    }
    foreach name {-min_width -min_space} {
        set value [dict get $options $name]
        if {![hopcoil::finite $value] || $value < 0} {
            fail $who "$name must be a number of 0 or more, not '$value'"
        }
    }
    if {[dict get $options -tolerance] >= 1} {
        fail $who "-tolerance is a fraction below 1, not '[dict get $options -tolerance]'"
    }
    set bounds [dict get $options -bounds]
    if {[llength $bounds] % 2 != 0} {
        fail $who "-bounds must be pairs of element and limit: $bounds"
    }
    dict for {name limit} $bounds {
        if {![dict exists $elements $name]} {
            fail $who "-bounds names '$name', which is none of [join [dict keys $elements] {, }]"
        }
        if {![hopcoil::finite $limit] || $limit <= 0} {
            fail $who "-bounds limit of $name must be a positive number, not '$limit'"
        }
    }
    return [dict create process $process freq [dict get $options -freq] \
        inductance [dict get $options -inductance] tolerance [dict get $options -tolerance] \
        max_side [dict get $options -max_side] min_width [dict get $options -min_width] \
        min_space [dict get $options -min_space] bounds $bounds]
}

# Name every constraint of a set in one line
proc hopcoil::constraints::describe {set} {
    variable elements
    dict with set {}
    set text "L = [format %.3g [expr {$inductance * 1e9}]] nH +/- [expr {$tolerance * 100}]%, side <= $max_side um, w >= $min_width um, s >= $min_space um"
    foreach {name scale unit label} $elements {
        if {[dict exists $bounds $name]} {
            append text ", $label <= [format %.4g [expr {[dict get $bounds $name] * $scale}]] $unit"
        }
    }
    return $text
}

# Check one spiral against every constraint of a set
#
# The cheap tests come first, so the Greenhouse sum runs only for a
# spiral that fits, meets the rules and the element bounds. The result
# says whether it ran (modelled), and holds the model when it passed.
proc hopcoil::constraints::check {set N Z L1 L2 w s} {
    variable elements
    set result [dict create ok 0 modelled 0 reason ""]
    set slack 1e-9
    if {$L1 > [dict get $set max_side] + $slack || $L2 > [dict get $set max_side] + $slack} {
        dict set result reason "outer size $L1 x $L2 um is over the largest side [dict get $set max_side] um"
        return $result
    }
    if {$w < [dict get $set min_width] - $slack} {
        dict set result reason "w = $w um is under the width rule [dict get $set min_width] um"
        return $result
    }
    if {$s < [dict get $set min_space] - $slack} {
        dict set result reason "s = $s um is under the spacing rule [dict get $set min_space] um"
        return $result
    }
    if {[catch {hopcoil::geometry::spiral $N $Z $L1 $L2 $w $s} geometry]} {
        if {[lrange $::errorCode 0 1] ne {HOPCOIL GEOMETRY}} {
            return -code error -errorcode $::errorCode $geometry
        }
        dict set result reason $geometry
        return $result
    }
    set process [dict get $set process]
    set model [hopcoil::model::elements $geometry $process [dict get $set freq]]
    foreach {name scale unit label} $elements {
        if {[dict exists $set bounds $name] && [dict get $model $name] > [dict get $set bounds $name]} {
            dict set result reason [format "%s = %.4g %s is over its bound %.4g %s" $label \
                [expr {[dict get $model $name] * $scale}] $unit [expr {[dict get $set bounds $name] * $scale}] $unit]
            return $result
        }
    }
    dict set result modelled 1
    set ls [hopcoil::greenhouse::inductance $geometry [dict get $process t_um]]
    set target [dict get $set inductance]
    if {abs($ls / $target - 1.0) > [dict get $set tolerance]} {
        dict set result reason [format "Ls = %.4g nH is off the target %.4g nH by more than %g%%" \
            [expr {$ls * 1e9}] [expr {$target * 1e9}] [expr {[dict get $set tolerance] * 100}]]
        return $result
    }
    dict set result ok 1
    dict set result geometry $geometry
    dict set result model [hopcoil::model::quality $model $ls]
    return $result
}
