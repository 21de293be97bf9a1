# Tests of the met5 fringe in Cox
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch fringe]
set kit [file join $env(PDK_ROOT) sky130A]
set tech [file join $kit libs.tech magic sky130A.tech]
set magicrc [file join $kit libs.tech magic sky130A.magicrc]
set gds [file join $root build gds hopcoil_spiral.gds]
set sizes_path [file join $root build sizes.tcl]
set stack [hopcoil::stack::read]
set process [hopcoil::stack::corner $stack]

# Run the model on the rectangles of a trace and return 2 Cox in F
proc two_cox {area_um2 rectangles} {
    return [expr {2.0 * [hopcoil::model::oxide $area_um2 $rectangles $::process]}]
}

# Draw two 100 x 10 um bars one gap apart
proc bars {gap} {
    return [list {0 0 100 10} [list 0 [expr {10 + $gap}] 100 [expr {20 + $gap}]]]
}

puts "fringe: values read from $tech"

# Read the one nominal line of a keyword from the tech file
proc tech_line {pattern} {
    set lines [split [exec grep -E -e $pattern $::tech] \n]
    return [regexp -all -inline {\S+} [lindex $lines 0]]
}

test fringe-stack-nominal "fringe, shielding and halo at the nominal corner" -body {
    set cap [dict get $stack cap nom]
    set perimeter [lindex [tech_line {^\s*defaultperimeter\s+allm5\s+metal5\s}] end]
    set area [lindex [tech_line {^\s*defaultareacap\s+allm5\s+metal5\s}] end]
    set halo [lindex [tech_line {^\s*sidehalo\s}] end]
    list [near [dict get $cap m5_fringe_f_per_um] [expr {$perimeter * 1e-18}] 1e-12] \
        [near [dict get $cap m5_shield_per_um] [expr {0.02 * $area}] 1e-12] \
        [near [dict get $cap side_halo_um] $halo 1e-12] $perimeter $halo
} -result {ok ok ok 38.85 8}
test fringe-stack-corner-process "the corner's process carries the fringe of its cap corner" -body {
    set high [hopcoil::stack::corner $stack -cap high]
    list [near [dict get $high fringe_f_per_um] 44.91e-18 1e-12] [near [dict get $high shield_per_um] [expr {0.02 * 7.76}] 1e-12] \
        [dict get $high halo_um]
} -result {ok ok 8.0}

puts "fringe: refusing broken tech files"

# Copy the kit files the reader needs and rewrite one line of the tech file
proc kit_with {name pattern replacement} {
    set kitroot [file join $::work $name]
    foreach part {libs.tech/magic/sky130A.tech libs.tech/combined/continuous/models_resistors.spice
            libs.tech/combined/continuous/parameters_cap_nom.spice libs.tech/combined/continuous/parameters_cap_high.spice
            libs.tech/combined/continuous/parameters_cap_low.spice libs.tech/combined/continuous/sky130.lib.spice} {
        set target [file join $kitroot sky130A $part]
        file mkdir [file dirname $target]
        file copy [file join $::kit $part] $target
    }
    set path [file join $kitroot sky130A libs.tech magic sky130A.tech]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "pattern '$pattern' does not match exactly once in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $kitroot
}

set broken [dict create \
    garbled-perimeter [list {^([ \t]*defaultperimeter[ \t]+allm5[ \t]+metal5[ \t]+)38\.85[ \t]*$} {\138..85} \
        "*garbled value '38..85'*defaultperimeter*allm5*"] \
    extra-perimeter [list {^([ \t]*defaultperimeter[ \t]+allm5[ \t]+metal5[ \t]+)38\.85[ \t]*$} {\138.85 aF} \
        "*garbled defaultperimeter line*"] \
    missing-perimeter [list {^[ \t]*defaultperimeter[ \t]+allm5[ \t]+metal5[ \t]+38\.85[ \t]*$} {} \
        "*no m5_fringe_f_per_um at the nom corner*"] \
    missing-high-perimeter [list {^[ \t]*defaultperimeter[ \t]+allm5[ \t]+metal5[ \t]+44\.91[ \t]*$} {} \
        "*no m5_fringe_f_per_um at the high corner*"] \
    garbled-halo [list {^([ \t]*sidehalo[ \t]+)8[ \t]*$} {\1eight} "*garbled value 'eight'*sidehalo*"] \
    zero-halo [list {^([ \t]*sidehalo[ \t]+)8[ \t]*$} {\10} "*sidehalo must be positive*"] \
    missing-halo [list {^[ \t]*sidehalo[ \t]+8[ \t]*$} {} "*no sidehalo line*"] \
    lambda-units [list {^([ \t]*units[ \t]+)microns[ \t]*$} {\1lambda} "*not in 'units microns'*"]]
dict for {name case} $broken {
    lassign $case pattern replacement message
    set kitroot [kit_with $name $pattern $replacement]
    test fringe-refuses-$name "reader refuses a tech file with $name" -body {
        list [catch {hopcoil::stack::read -root $kitroot} result] [lrange $::errorCode 0 1] $result
    } -match glob -result [list 1 {HOPCOIL STACK} $message]
}
test fringe-refuses-cli "command line exits non-zero on a garbled defaultperimeter" -body {
    set kitroot [file join $work garbled-perimeter]
    list [catch {exec env PDK_ROOT=$kitroot [file join $root bin hopcoil] stack 2>@1} output] \
        [string match "*garbled value '38..85'*" $output] [string match "*while executing*" $output]
} -result {1 1 0}

puts "fringe: hand calculations"

# Cox of an isolated straight trace, l = 100 um and w = 10 um
#
# Its outline is free all round, 2 (100 + 10) = 220 um, so
# Cox = 1/2 (100 x 10 x 6.32 + 220 x 38.85) aF = 1/2 (6320 + 8547) aF = 7.4335 fF.
test fringe-hand-straight "Cox of one straight trace against the hand value" -body {
    set cox [hopcoil::model::oxide 1000 {{0 0 100 10}} $process]
    list [near $cox 7.4335e-15 1e-9] [hopcoil::geometry::edges {{0 0 100 10}}]
} -result {ok {free 220.0 facing {}}}

# Cox of one whole turn, N = 1, Z = 4, 100 x 100 um, w = 10 um, s = 2 um
#
# The centre line runs 90 + 90 + 90 + 78 = 348 um, so the area term is
# 348 x 10 x 6.32 = 21993.6 aF. The outside is free (400 um), the inside
# faces the far side across 80 um, beyond the 8 um halo (316 um), and the
# 10 um end of the last segment and the 10 um of the first segment above
# it face each other across s = 2 um. Those keep
# 0.6366 atan(0.1264 x 2) = 0.6366 x 0.24761222 = 0.15762994 of their fringe:
#   fringe length = 400 + 316 + 20 x 0.15762994 = 719.152599 um
#   Cox = 1/2 (21993.6 + 719.152599 x 38.85) aF = 24.9663392 fF
test fringe-hand-one-turn "Cox of one turn against the hand value" -body {
    set geometry [hopcoil::geometry::spiral 1 4 100 100 10 2]
    set edges [hopcoil::geometry::edges [hopcoil::geometry::rectangles $geometry]]
    list [dict get $edges free] [dict get $edges facing] \
        [near [hopcoil::model::fringe_length $edges $process] 719.152599 1e-9] \
        [near [dict get [hopcoil::model::elements $geometry $process 2.4e9] cox] 24.9663392e-15 1e-8]
} -result {400.0 {80 316.0 2 20.0} ok ok}

# Two bars just inside and just past the 8 um halo
#
# At 7.99 um each facing edge keeps 0.6366 atan(1.009936) = 0.50313144:
#   fringe length = 240 + 200 x 0.50313144 = 340.626288 um
# At 8.01 um nothing shields, so the whole outline of 440 um is free.
test fringe-hand-inside-halo "bars 7.99 um apart shield each other" -body {
    near [hopcoil::model::fringe_length [hopcoil::geometry::edges [bars 7.99]] $process] 340.626288 1e-9
} -result ok
test fringe-hand-past-halo "bars 8.01 um apart keep their whole fringe" -body {
    near [hopcoil::model::fringe_length [hopcoil::geometry::edges [bars 8.01]] $process] 440.0 1e-12
} -result ok
test fringe-hand-at-halo "bars exactly 8 um apart keep their whole fringe" -body {
    near [hopcoil::model::fringe_length [hopcoil::geometry::edges [bars 8.0]] $process] 440.0 1e-12
} -result ok

# Offer the nearer and the farther bar in both orders
test fringe-nearest-both-orders "an edge faces its nearest neighbour whatever the order" -body {
    set near_bar {0 11.6 100 21.6}
    set far_bar {0 25 100 35}
    set forward [hopcoil::geometry::edges [list {0 0 100 10} $near_bar $far_bar]]
    set backward [hopcoil::geometry::edges [list $far_bar $near_bar {0 0 100 10}]]
    list [expr {$forward eq $backward}] [dict get $forward facing]
} -result {1 {1.6 200.0 3.4 200.0}}

puts "fringe: refusing broken input"

foreach {name rectangles message} {
    garbled {{0 0 abc 10}} "*rectangle corner is not a number: 'abc'*"
    short {{0 0 10}} "*a rectangle needs x1 y1 x2 y2*"
    reversed {{10 0 0 10}} "*empty or reversed*"
} {
    test fringe-edges-$name "edges refuse a $name rectangle" -body {
        list [catch {hopcoil::geometry::edges $rectangles} result] [lrange $::errorCode 0 1] $result
    } -match glob -result [list 1 {HOPCOIL GEOMETRY} $message]
}
test fringe-process-without-halo "a process with a fringe but no halo fails" -body {
    set broken [dict remove $process halo_um]
    list [catch {hopcoil::model::oxide 1000 {{0 0 100 10}} $broken} result] [lrange $::errorCode 0 1] $result
} -match glob -result {1 {HOPCOIL MODEL} {*fringe but no number for halo_um*}}

puts "fringe: the paper's stack keeps the paper's Cox"

set paper [dict get [hopcoil::stack::load [file join $root tests cases paper.stack]] process]
test fringe-paper-unchanged "Cox on the paper's stack is 1/2 l w C_ox exactly" -body {
    set geometry [hopcoil::geometry::spiral 4 16 350 350 15 5]
    set model [hopcoil::model::elements $geometry $paper 1.6e9]
    set old [expr {0.5 * ([dict get $geometry length] * [dict get $geometry w]) * [dict get $paper cox_f_per_um2]}]
    list [dict exists $paper fringe_f_per_um] [expr {[dict get $model cox] == $old}]
} -result {0 1}

puts "fringe: one Magic run on $gds and on test shapes"

# Read the capacitors of an ext2spice netlist as node, node and farads
proc spice_caps {path} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
    set caps {}
    foreach line [split [hopcoil::slurp $path TEST fringe] \n] {
        if {![string match C* $line]} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpn])(\s|$)} $line -> one two value unit]} {
            error "unparsed capacitor line in $path: $line"
        }
        lappend caps $one $two [expr {$value * [dict get $scale $unit]}]
    }
    if {[llength $caps] == 0} {
        error "no capacitor in $path"
    }
    return $caps
}

# Sum the capacitance of the named nodes to substrate
proc to_substrate {caps nodes} {
    set total 0.0
    set found {}
    foreach {one two farads} $caps {
        foreach {node other} [list $one $two $two $one] {
            if {$other eq "VSUBS" && $node in $nodes} {
                set total [expr {$total + $farads}]
                lappend found $node
            }
        }
    }
    if {[llength [lsort -unique $found]] != [llength $nodes]} {
        error "expected capacitance to VSUBS on $nodes, found it on: $found"
    }
    return $total
}

# Draw test shapes, then extract them and the built spiral as signoff does
set geometry [hopcoil::geometry::spiral {*}[lmap key {N Z L1 L2 w s} {
    hopcoil::sizes::get [hopcoil::sizes::read $sizes_path] spiral $key $sizes_path}]]
set shapes [dict create single {{0 0 100 10}} pair_1600 [bars 1.6] pair_7990 [bars 7.99] pair_8010 [bars 8.01] \
    trace [hopcoil::geometry::rectangles $geometry]]
set script [file join $work extract.tcl]
set channel [open $script w]
puts $channel "drc off
snap internal
cd [list $work]
proc extract_cell {name} {
    select top cell
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o \$name.spice
}
gds read [list $gds]
load hopcoil_spiral
expand
extract_cell hopcoil_spiral"
dict for {name boxes} $shapes {
    puts $channel "load $name -silent"
    foreach box $boxes {
        puts $channel "box [lmap value $box {format %.3fum $value}]\npaint m5"
    }
    puts $channel "box [lmap value [lindex $boxes 0] {format %.3fum $value}]\nlabel a c metal5"
    if {[llength $boxes] == 2} {
        puts $channel "box [lmap value [lindex $boxes 1] {format %.3fum $value}]\nlabel b c metal5"
    }
    puts $channel "extract_cell $name"
}
puts $channel "quit -noprompt"
close $channel
set magic_error ""
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script > [file join $work extract.log] 2>@1} message]} {
    set magic_error "magic failed ($message); see [file join $work extract.log]"
}
puts "  magic log: [file join $work extract.log]"

# Compare each test shape with 2 Cox of its own rectangles
dict for {name boxes} $shapes {
    if {$name eq "trace"} {
        continue
    }
    test fringe-magic-$name "Magic's capacitance to substrate of $name against 2 Cox" -body {
        if {$magic_error ne ""} { error $magic_error }
        set nodes [expr {[llength $boxes] == 2 ? {a b} : {a}}]
        set magic [to_substrate [spice_caps [file join $work $name.spice]] $nodes]
        set model [two_cox [expr {1000.0 * [llength $boxes]}] $boxes]
        puts [format "  %s: Magic %.4f fF, 2 Cox %.4f fF" $name [expr {$magic * 1e15}] [expr {$model * 1e15}]]
        near $model $magic 1e-3
    } -result ok
}

# Compare the built spiral drawn as plain met5 with its own area and fringe
#
# The drawn rectangles overlap in a w x w square at each of the Z - 1
# corners, so their union covers l w + w^2.
test fringe-magic-trace "Magic on the spiral's rectangles as plain met5 against area and fringe" -body {
    if {$magic_error ne ""} { error $magic_error }
    set magic [to_substrate [spice_caps [file join $work trace.spice]] a]
    set w [dict get $geometry w]
    set union [expr {[dict get $geometry length] * $w + $w * $w}]
    set model [two_cox $union [dict get $shapes trace]]
    puts [format "  plain met5 trace: Magic %.3f fF, area and fringe %.3f fF" [expr {$magic * 1e15}] [expr {$model * 1e15}]]
    near $model $magic 1e-3
} -result ok

# Hold 2 Cox of the built spiral against the body capacitance in Magic
#
# The body capacitance is what Magic puts from the rm5 body and from the
# outer terminal a, the two nodes of met5 alone, to the substrate. The
# inner end square shares node b with the met4 underpass and is left out.
test fringe-magic-spiral "2 Cox of the built spiral against Magic's body capacitance within 5%" -body {
    if {$magic_error ne ""} { error $magic_error }
    set caps [spice_caps [file join $work hopcoil_spiral.spice]]
    set body [lsort -unique [lmap {one two farads} $caps {
        if {$two eq "VSUBS" && $one ni {a b}} { set one } elseif {$one eq "VSUBS" && $two ni {a b}} { set two } else { continue }
    }]]
    if {[llength $body] != 1} {
        error "expected one body node besides a and b, found: $body"
    }
    set magic [to_substrate $caps [list {*}$body a]]
    set model [hopcoil::model::elements $geometry $process 2.4e9]
    set area [expr {[dict get $geometry length] * [dict get $geometry w] * [dict get $process cox_f_per_um2]}]
    puts [format "  built spiral: Magic body %.2f fF (body node %s %.2f fF, terminal a %.2f fF), 2 Cox %.2f fF (area %.2f fF), off by %+.2f%%" \
        [expr {$magic * 1e15}] $body [expr {[to_substrate $caps $body] * 1e15}] [expr {[to_substrate $caps a] * 1e15}] \
        [expr {2.0 * [dict get $model cox] * 1e15}] [expr {$area * 1e15}] \
        [expr {(2.0 * [dict get $model cox] / $magic - 1.0) * 100}]]
    near [expr {2.0 * [dict get $model cox]}] $magic 0.05
} -result ok

cleanupTests
