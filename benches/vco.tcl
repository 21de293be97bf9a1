# VCO bench library

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require hopcoil

namespace eval vcobench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell hopcoil_vco
    variable pins {vdd vdd_buf vss vtune band[3] band[2] band[1] band[0] outp outn clk}
    variable nets {vdd vdd_buf 0 vtune band3 band2 band1 band0 outp outn clk}
    variable loads {outp 50e-15 outn 50e-15 clk 20e-15}
    # Name the pins that every bench drives by a source
    variable driven {vdd vdd_buf vss vtune band[3] band[2] band[1] band[0]}
}

proc vcobench::fail {message} {
    return -code error -errorcode {HOPCOIL BENCH} $message
}

# Print one log line
proc vcobench::say {line} {
    puts $line
    flush stdout
}

# Stop with a message
proc vcobench::stop {who message} {
    puts stderr "$who bench: $message"
    exit 1
}

# Read one environment variable
proc vcobench::env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        fail "$name is not set"
    }
    return $default
}

# Read the bench settings
#
# HOPCOIL_SPIRAL picks where the spirals' geometry comes from: gds reads
# both back from the top cell in HOPCOIL_GDS as check-layout does, sizes
# takes it from the size file.
proc vcobench::settings {} {
    variable root
    foreach {key name} {netlist SIGNOFF_NETLIST header SIGNOFF_HEADER folder SIGNOFF_DIR
                        corner SIGNOFF_CORNER temp SIGNOFF_TEMP vdd SIGNOFF_VDD} {
        dict set settings $key [env $name]
    }
    foreach key {temp vdd} {
        if {![hopcoil::finite [dict get $settings $key]]} {
            fail "SIGNOFF_[string toupper $key] is not a number: '[dict get $settings $key]'"
        }
    }

    # Take signoff's typ as the kit's nominal corner
    dict set settings res [string map {typ nom} [env SIGNOFF_RES nom]]
    dict set settings cap [string map {typ nom} [env SIGNOFF_CAP nom]]
    dict set settings sizes [env HOPCOIL_SIZES [file join $root build sizes.tcl]]
    dict set settings spiral [env HOPCOIL_SPIRAL gds]
    dict set settings gds [env HOPCOIL_GDS [file join $root build gds hopcoil_vco.gds]]
    if {[dict get $settings spiral] ni {gds sizes}} {
        fail "HOPCOIL_SPIRAL is '[dict get $settings spiral]', not gds or sizes"
    }
    file mkdir [dict get $settings folder]
    return $settings
}

# Read and check the sizes
proc vcobench::sizes {settings} {
    set path [dict get $settings sizes]
    set sizes [hopcoil::sizes::read $path]
    foreach key {N Z L1 L2 w s body_length freq} {
        hopcoil::sizes::get $sizes spiral $key $path
    }
    foreach key {vtune_low vtune_high vtune_cal k f_min_hz f_max_hz} {
        hopcoil::sizes::get $sizes vco $key $path
    }
    if {[dict get $sizes vco f_min_hz] >= [dict get $sizes vco f_max_hz]} {
        fail "sizes: vco(f_min_hz) must lie below vco(f_max_hz) in $path"
    }
    return $sizes
}

# Model the drawn spiral
proc vcobench::spiral {settings sizes} {
    variable cell
    set stack [hopcoil::stack::read]
    set t [dict get [hopcoil::stack::corner $stack] t_um]
    if {[dict get $settings spiral] eq "gds"} {
        set gds [dict get $settings gds]
        lassign [hopcoil::layoutcheck::read_pair $gds $cell [file join [dict get $settings folder] readback]] left right
        foreach key {N Z L1 L2 w s} {
            if {abs([dict get $left $key] - [dict get $right $key]) > 1e-6} {
                fail "the two spirals in $gds differ in $key ([dict get $left $key] and [dict get $right $key]), so one model can't stand for both"
            }
        }
        set found $left
        set gap [expr {[lindex [dict get $right box] 0] - [lindex [dict get $left box] 2]}]
        set geometry [hopcoil::geometry::spiral {*}[lmap key {N Z L1 L2 w s} {dict get $found $key}]]

        # Couple the copies by the mutual inductance of the drawn pair
        lassign [hopcoil::tank::mutual $geometry $gap $t] ls m
        set k [expr {$m / $ls}]
        set source [format "read back from both spirals of %s, %.3f um apart" $gds $gap]
    } else {
        set geometry [hopcoil::geometry::spiral {*}[lmap key {N Z L1 L2 w s} {dict get $sizes spiral $key}]]
        set ls [hopcoil::tank::drawn_inductance $geometry $t]
        set k [dict get $sizes vco k]
        set source "taken from [dict get $settings sizes]"
    }
    set process [hopcoil::stack::corner $stack -res [dict get $settings res] -cap [dict get $settings cap] \
        -temp [dict get $settings temp]]
    set freq [dict get $sizes spiral freq]

    # Take Ls over the drawn path, underpass included, as the tank's sizing does
    set model [hopcoil::model::evaluate $geometry $process $freq $ls]
    return [dict create geometry $geometry model $model source $source freq $freq stack $stack k $k]
}

# Write the substituted cells
proc vcobench::cells {settings sizes spiral} {
    variable cell
    variable driven
    set text [hopcoil::slurp [dict get $settings netlist] NETLIST "vco bench"]
    set geometry [dict get $spiral geometry]
    set k [dict get $spiral k]
    set wire [hopcoil::netlist::wire_factor [dict get $spiral stack] [dict get $settings res] [dict get $settings temp]]
    set swap [hopcoil::netlist::pair $text $cell [dict get $geometry w] [dict get $geometry body_length] \
        $k [dict get $spiral model] [dict get $wire factor] $driven]
    ports [dict get $swap text]

    # Log the substitution
    say [format "spiral geometry %s: N %d, Z %d, outer %.3f x %.3f um, w %.3f um, s %.3f um" \
        [dict get $spiral source] {*}[lmap key {N Z L1 L2 w s} {dict get $geometry $key}]]
    set model [dict get $spiral model]
    say [format "spiral model at %.4g GHz, res %s, cap %s, %s C: Ls %.4f nH, Rs %.4f ohm, Cs %.4g fF, Cox %.4g fF, Csi %.4g fF, Rsi %.4g ohm, coupling k %.4g (%.4g in the size file)" \
        [expr {[dict get $spiral freq] / 1e9}] [dict get $settings res] [dict get $settings cap] [dict get $settings temp] \
        [expr {[dict get $model ls] * 1e9}] [dict get $model rs] [expr {[dict get $model cs] * 1e15}] \
        [expr {[dict get $model cox] * 1e15}] [expr {[dict get $model csi] * 1e15}] [dict get $model rsi] $k \
        [dict get $sizes vco k]]
    foreach line [summary $swap $wire] {
        say $line
    }

    set path [file join [dict get $settings folder] cells_with_pair.spice]
    set channel [open $path w]
    puts -nonewline $channel [dict get $swap text]
    close $channel
    say "cells with the spiral pair written to $path"
    dict set swap path $path
    return $swap
}

# Describe the substitution for the log
proc vcobench::summary {swap wire} {
    variable cell
    variable driven
    set lines {}
    if {[dict get $swap extraction]} {
        lappend lines "netlist: an extraction, since it defines no hopcoil_spiral subcircuit"
    } else {
        lappend lines "netlist: a schematic, since it defines hopcoil_spiral"
    }
    foreach pair [dict get $swap expanded] {
        lappend lines "expanded: [lindex $pair 0] -> [lindex $pair 1]"
    }
    lappend lines "match rule: [dict get $swap rule]"
    lappend lines "replaced on side p: [dict get $swap replaced_p]"
    lappend lines "replaced on side n: [dict get $swap replaced_n]"
    lappend lines "replaced by: [dict get $swap instance] (ports a_p b_p a_n b_n sub, sub on vss)"

    # Report each body net
    lappend lines "body net rule: [dict get $swap body_rule]"
    dict for {side body} [dict get $swap bodies] {
        if {[dict get $body net] eq ""} {
            lappend lines "body net of side $side: none, as a schematic has none; deleted 0 capacitors"
            continue
        }
        set ties [dict get $body ties]
        lappend lines [format "body net of side %s: deleted %s with %d capacitors of %.4g fF in all and %s" \
            $side [dict get $body net] [llength [dict get $body capacitors]] [expr {[dict get $body farads] * 1e15}] \
            [expr {[llength $ties] ? "the float tie [join $ties {, }]" : "no float tie"}]]
    }

    # Report the scaling and the DC check
    lappend lines [format "scaled %d wire resistors by %.6g: met5 sheet %.4g over %.4g ohm/sq at res %s, times rho at %s C over rho at 27 C, %.6g" \
        [llength [dict get $swap scaled]] [dict get $swap scale] [dict get $wire sheet] [dict get $wire nominal] \
        [dict get $wire res] [dict get $wire temp] [dict get $wire rho]]
    lappend lines "DC paths: all [dict get $swap nodes] nodes of $cell reach [join $driven {, }] or ground without the float ties"
    return $lines
}

# Read the settings, substitute the spirals and list the devices of one bench
proc vcobench::prepare {bench} {
    set settings [settings]
    say "$bench bench at corner [dict get $settings corner] ([dict get $settings temp] C, vdd [dict get $settings vdd] V) on [dict get $settings netlist]"
    set sizes [sizes $settings]
    set spiral [spiral $settings $sizes]
    set swap [cells $settings $sizes $spiral]
    set devices [devices [dict get $swap text]]
    return [dict create settings $settings sizes $sizes spiral $spiral swap $swap devices $devices]
}

# Read the settings and take a VCO model in place of the netlist
#
# The model's file must define the cell with the cell's pins, so that
# the deck places it as it would the netlist. No spiral is substituted
# and no device is listed.
proc vcobench::prepare_model {bench path} {
    set settings [settings]
    say "$bench bench at corner [dict get $settings corner] ([dict get $settings temp] C, vdd [dict get $settings vdd] V) on the VCO model in $path"
    set sizes [sizes $settings]
    ports [hopcoil::slurp $path MODEL "vco bench"]
    return [dict create settings $settings sizes $sizes spiral {} swap [dict create path $path] devices {}]
}

# Check the pin order
proc vcobench::ports {text} {
    variable cell
    variable pins
    set cells [hopcoil::netlist::subcircuits [hopcoil::netlist::lines $text]]
    set found [dict get $cells $cell ports]
    if {[join $found] ne [join $pins]} {
        fail "netlist: $cell has the pins '[join $found]', not '[join $pins]'"
    }
}

# List every MOS device
#
# Each device gets its nodes as the bench deck names them and its nets
# folded over extraction pieces. Own subcircuits are walked down.
proc vcobench::devices {text} {
    variable cell
    variable nets
    set lines [hopcoil::netlist::lines $text]
    set cells [hopcoil::netlist::subcircuits $lines]
    set map {}
    foreach pin [dict get $cells $cell ports] net $nets {
        dict set map $pin [list $net [hopcoil::netlist::net $pin]]
    }
    return [walk $lines $cells $cell xdut $map]
}

# Collect the devices of one subcircuit
proc vcobench::walk {lines cells name path map} {
    set devices {}
    set first [dict get $cells $name first]
    set last [dict get $cells $name last]
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        if {![hopcoil::netlist::is_element $line] || ![string match -nocase x* [string trim $line]]} {
            continue
        }
        set parts [hopcoil::netlist::element $line]
        set model [dict get $parts model]
        set instance [string tolower [dict get $parts name]]

        # Name each node as the deck sees it
        set nodes {}
        set folded {}
        foreach node [dict get $parts nodes] {
            set node [string tolower $node]
            if {[dict exists $map $node]} {
                lassign [dict get $map $node] deck fold
            } elseif {$node in {0 gnd}} {
                lassign {0 0} deck fold
            } else {
                set deck "$path.$node"
                set fold [hopcoil::netlist::net $node]
                if {$path ne "xdut"} {
                    set fold "[string range $path 5 end].$fold"
                }
            }
            lappend nodes $deck
            lappend folded $fold
        }

        if {[regexp {^sky130_fd_pr__(?:special_)?([np])fet_} $model -> type]} {
            if {[llength $nodes] != 4} {
                fail "netlist: the MOS device '$line' does not have four nets"
            }
            lappend devices [dict create name $path.$instance type $type model $model \
                nodes $nodes nets $folded gm "@m.$path.$instance.m$model\[gm\]"]
        } elseif {[dict exists $cells $model] && ![string match hopcoil_spiral* $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $nodes]} {
                fail "netlist: '$line' gives [llength $nodes] nets to $model, which has [llength $ports] ports"
            }
            set inner {}
            foreach port $ports deck $nodes fold $folded {
                dict set inner $port [list $deck $fold]
            }
            lappend devices {*}[walk $lines $cells $model $path.$instance $inner]
        }
    }
    return $devices
}

# Pick one side's pair devices
#
# Side p has its drain on outp and its gate on outn. Magic may write a
# finger's drain and source either way round, so both orders count.
# ngspice's gm of an instance already counts its m.
proc vcobench::pair_side {devices side} {
    set tank [expr {$side eq "p" ? "outp" : "outn"}]
    set gate [expr {$side eq "p" ? "outn" : "outp"}]
    set found {}
    foreach device $devices {
        lassign [dict get $device nets] d g s b
        if {[dict get $device type] eq "n" && $g eq $gate
            && ([list $d $s] eq [list $tank tail] || [list $d $s] eq [list tail $tank])} {
            lappend found $device
        }
    }
    if {[llength $found] == 0} {
        fail "netlist: no nfet of side $side has its drain on $tank, its gate on $gate and its source on tail"
    }
    return $found
}

# Sum gm over one side's devices
proc vcobench::gm_sum {devices} {
    if {[llength $devices] == 0} {
        fail "no device to sum gm over"
    }
    return [join [lmap device $devices {dict get $device gm}] { + }]
}

# Write a bench deck
#
# vss is the deck's ground. The pin loads are bench elements that stand
# for the next stage, not part of the block.
proc vcobench::deck {path title settings cells sources control} {
    variable nets
    variable loads
    variable cell
    set vdd [dict get $settings vdd]
    set lines [list "* $title" \
        ".include [dict get $settings header]" \
        ".include $cells" \
        "Xdut [join $nets] $cell" \
        "Vvdd vdd 0 dc $vdd" \
        "Vvdd_buf vdd_buf 0 dc $vdd"]
    lappend lines {*}$sources
    foreach {pin farads} $loads {
        lappend lines "Cload_$pin $pin 0 $farads"
    }
    lappend lines ".control" "set num_threads=1" {*}$control ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run ngspice strictly
proc vcobench::ngspice {deck log} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status != 0} {
        set last [lindex [split [string trim $output] \n] end]
        fail "ngspice failed on $deck ($::errorCode): $last; see $log"
    }
    set patterns {^\s*(?:Error|ERROR|Fatal|FATAL)\M(?!\s*=) error: {simulation\(s\) aborted}
        {interrupted due to error} {Timestep too small} {no such command} {is not a valid .* line}
        {^Undefined parameter} {Unable to open input file} {could not find a valid modelname}
        {^Too (?:few|many) parameters for subcircuit} {no such vector} {vector .* is not available}
        {Cannot open shared library} {failed to load}}
    foreach line [split $output \n] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                fail "ngspice reported '[string trim $line]' on $deck; see $log"
            }
        }
    }
    return $output
}

# Read named figures strictly
#
# Each name must appear on exactly one line 'name = number', with
# nothing after the number.
proc vcobench::figures {text names} {
    set values {}
    foreach name $names {
        set found {}
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\s*[string map {. \\.} $name]\\s*=(.*)$" $line -> rest]} {
                lappend found [string trim $rest]
            }
        }
        if {[llength $found] == 0} {
            fail "ngspice printed no line '$name = number'"
        }
        if {[llength $found] > 1} {
            fail "ngspice printed $name [llength $found] times"
        }
        set value [lindex $found 0]
        if {![hopcoil::finite $value]} {
            fail "ngspice printed '$name = $value', which is not a finite number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Read a wrdata table
proc vcobench::table {path names} {
    set text [hopcoil::slurp $path TABLE "vco bench"]
    set rows [split [string trim $text] \n]
    set header [regexp -all -inline {\S+} [lindex $rows 0]]
    if {[llength $header] != [llength $names] + 1 || [lrange $header 1 end] ne $names} {
        fail "table: $path has the columns '[join $header]', not a scale and '[join $names]'"
    }
    set columns [lrepeat [llength $header] {}]
    set number 1
    foreach row [lrange $rows 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $row]
        if {[llength $words] != [llength $header]} {
            fail "table: line $number of $path has [llength $words] values, not [llength $header]"
        }
        set index 0
        foreach word $words {
            if {![hopcoil::finite $word]} {
                fail "table: line $number of $path holds '$word', which is not a number"
            }
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }
    if {$number < 3} {
        fail "table: $path holds fewer than two rows"
    }
    return $columns
}

# Find the resonance
#
# The resonance is where Im(Y) rises through zero. Returns the frequency and the real part there, both interpolated
# linearly. No such crossing, or more than one, is an error.
proc vcobench::resonance {freqs reals imags} {
    set found {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set y0 [lindex $imags $i-1]
        set y1 [lindex $imags $i]
        if {$y0 < 0.0 && $y1 >= 0.0} {
            set t [expr {-$y0 / ($y1 - $y0)}]
            set f [expr {[lindex $freqs $i-1] + $t * ([lindex $freqs $i] - [lindex $freqs $i-1])}]
            set g [expr {[lindex $reals $i-1] + $t * ([lindex $reals $i] - [lindex $reals $i-1])}]
            lappend found [list $f $g]
        }
    }
    set range [format "%.4g to %.4g GHz" [expr {[lindex $freqs 0] / 1e9}] [expr {[lindex $freqs end] / 1e9}]]
    if {[llength $found] == 0} {
        fail "no resonance: Im(Y_diff) does not rise through zero from $range"
    }
    if {[llength $found] > 1} {
        set shown [join [lmap one $found {format %.4g [expr {[lindex $one 0] / 1e9}]}] ", "]
        fail "Im(Y_diff) rises through zero [llength $found] times from $range (at $shown GHz), so the resonance is not clear"
    }
    return [lindex $found 0]
}

# Find the samples in a window
proc vcobench::window {times t0 t1} {
    set first [expr {[lsearch -sorted -real -bisect $times $t0] + 1}]
    if {$first > 0 && [lindex $times $first-1] == $t0} {
        incr first -1
    }
    set last [lsearch -sorted -real -bisect $times $t1]
    if {$last < $first} {
        fail [format "no sample lies between %.6g and %.6g s" $t0 $t1]
    }
    return [list $first $last]
}

# Find rising zero crossings
#
# Each crossing is interpolated linearly between the samples around it.
proc vcobench::crossings {times values t0 t1} {
    lassign [window $times $t0 $t1] first last
    set found {}
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {$v0 < 0.0 && $v1 >= 0.0} {
            set t [lindex $times $i-1]
            lappend found [expr {$t - $v0 * ([lindex $times $i] - $t) / ($v1 - $v0)}]
        }
    }
    return $found
}

# Measure frequency from crossings
proc vcobench::frequency {times values t0 t1} {
    set found [crossings $times $values $t0 $t1]
    if {[llength $found] < 2} {
        fail [format "%d rising zero crossings between %.6g and %.6g s, too few for a frequency" \
            [llength $found] $t0 $t1]
    }
    return [expr {([llength $found] - 1) / ([lindex $found end] - [lindex $found 0])}]
}

# Find the peak in a window
proc vcobench::peak {times values t0 t1} {
    lassign [window $times $t0 $t1] first last
    return [tcl::mathfunc::max {*}[lrange $values $first $last]]
}

# Average over a window
#
# The samples are unevenly spaced, so each interval counts by its width.
proc vcobench::mean {times values t0 t1} {
    lassign [window $times $t0 $t1] first last
    set sum 0.0
    set span 0.0
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set dt [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $values $i] + [lindex $values $i-1])}]
        set span [expr {$span + $dt}]
    }
    if {$span <= 0.0} {
        fail [format "fewer than two samples between %.6g and %.6g s, too few for a mean" $t0 $t1]
    }
    return [expr {$sum / $span}]
}

# Pick the least or greatest
proc vcobench::extreme {values mode} {
    if {[llength $values] == 0} {
        fail "no values to pick the $mode from"
    }
    set best 0
    set index 0
    foreach value $values {
        if {($mode eq "least" && $value < [lindex $values $best])
            || ($mode eq "greatest" && $value > [lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list [lindex $values $best] $best]
}

# Find the least overlap of adjacent bands
#
# Each band's range runs between its two frequencies in either order.
# The overlap of bands k and k+1 is the intersection of their ranges,
# whichever lies higher, as a percentage of the narrower range. It is
# negative where the two leave a gap.
proc vcobench::overlap {ranges} {
    if {[llength $ranges] < 2} {
        fail "overlap needs at least two bands, not [llength $ranges]"
    }
    set percents {}
    for {set k 0} {$k < [llength $ranges] - 1} {incr k} {
        set low {}
        set high {}
        set widths {}
        foreach band [list $k [expr {$k + 1}]] {
            set pair [lindex $ranges $band]
            if {[llength $pair] != 2} {
                fail "band $band has [llength $pair] frequencies, not two"
            }
            lappend low [tcl::mathfunc::min {*}$pair]
            lappend high [tcl::mathfunc::max {*}$pair]
            lappend widths [expr {abs([lindex $pair 1] - [lindex $pair 0])}]
        }
        set narrow [tcl::mathfunc::min {*}$widths]
        if {$narrow <= 0.0} {
            fail "band $k or [expr {$k + 1}] does not tune, so its overlap has no measure"
        }
        set common [expr {[tcl::mathfunc::min {*}$high] - [tcl::mathfunc::max {*}$low]}]
        lappend percents [expr {100.0 * $common / $narrow}]
    }
    return [extreme $percents least]
}

# Measure how far both ends of vtune bracket a target
#
# Returns the smaller distance from the target to either end, as a
# percentage of the target. It is negative when the target lies outside.
proc vcobench::reach {target f_low f_high} {
    foreach value [list $target $f_low $f_high] {
        if {![hopcoil::finite $value] || $value <= 0} {
            fail "reach needs positive frequencies, not '$value'"
        }
    }
    set bottom [expr {min($f_low, $f_high)}]
    set top [expr {max($f_low, $f_high)}]
    return [expr {100.0 * min($target - $bottom, $top - $target) / $target}]
}

# Write the stress lines
#
# Each device's terminal voltages count from the start time on. Node
# names are quoted, since ngspice reads a bracket in a bare name as an
# index. The source of a MOS is its lower terminal for an nfet and its
# higher one for a pfet, since an extraction may write a finger's drain
# and source either way round. Reverse VBS is then the source's distance
# from the body in the off direction, and the forward figure is the
# larger forward bias of either junction.
proc vcobench::stress_control {devices start} {
    set lines [list "let win = time ge $start" "let off = (win - 1) * 1000" "let zero = time * 0"]
    set index 0
    foreach device $devices {
        lassign [lmap node [dict get $device nodes] {expr {$node eq "0" ? "zero" : "v(\"$node\")"}}] d g s b
        set name s$index
        lappend lines "let ${name}_ds = vecmax(abs($d - $s) * win)" \
            "let ${name}_gs = vecmax(abs($g - $s) * win)" \
            "let ${name}_gd = vecmax(abs($g - $d) * win)"
        if {[dict get $device type] eq "n"} {
            lappend lines "let edge = ($d + $s - abs($d - $s)) / 2" \
                "let ${name}_bs = vecmax((edge - $b) * win + off)" \
                "let ${name}_fw = vecmax(($b - edge) * win + off)"
        } else {
            lappend lines "let edge = ($d + $s + abs($d - $s)) / 2" \
                "let ${name}_bs = vecmax(($b - edge) * win + off)" \
                "let ${name}_fw = vecmax((edge - $b) * win + off)"
        }
        lappend lines "print ${name}_ds ${name}_gs ${name}_gd ${name}_bs ${name}_fw"
        incr index
    }
    return $lines
}

# Name the stress figures
proc vcobench::stress_names {devices} {
    set names {}
    for {set index 0} {$index < [llength $devices]} {incr index} {
        foreach pair {ds gs gd bs fw} {
            lappend names s${index}_$pair
        }
    }
    return $names
}

# Pick the worst stress
#
# values holds s<i>_ds, _gs, _gd, _bs and _fw for device i. Returns the
# value, the device and the terminal pair of each.
proc vcobench::stress_pick {devices values} {
    if {[llength $devices] == 0} {
        fail "no MOS device to check for stress"
    }
    set labels {ds VDS gs VGS gd VGD bs "reverse VBS"}
    set stress {}
    set forward {}
    set index 0
    foreach device $devices {
        foreach {pair label} $labels {
            set value [dict get $values s${index}_$pair]
            if {$stress eq "" || $value > [lindex $stress 0]} {
                set stress [list $value [dict get $device name] $label]
            }
        }
        set value [dict get $values s${index}_fw]
        if {$forward eq "" || $value > [lindex $forward 0]} {
            set forward [list $value [dict get $device name] "forward body junction"]
        }
        incr index
    }
    return [dict create stress $stress forward $forward]
}
