# VCO bench tests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root benches vco.tcl]

set folder [scratch bench_vco]
set cases [file join $root tests cases]
set standin [hopcoil::slurp [file join $cases vco_standin.spice] CASE test]
set sizes [hopcoil::sizes::read [file join $cases vco_sizes_standin.tcl]]
set w [dict get $sizes spiral w]
set body [dict get $sizes spiral body_length]
set model {ls 3.9e-9 rs 7.4 cs 2e-14 cox 1.2e-13 csi 3e-14 rsi 400}

# Write the stand-in as Magic and signoff would extract it
#
# Spirals become met5 resistors with a piece on their vdd end, side n
# written from its tank end. Every finger of every multiple becomes a
# device of its own, with drain and source swapped on every other one,
# and each pair finger's source sits on its own piece of tail.
proc flatten {text} {
    set lines [hopcoil::netlist::lines $text]
    set cells [hopcoil::netlist::subcircuits $lines]
    set first [dict get $cells hopcoil_vco first]
    set last [dict get $cells hopcoil_vco last]
    set result [list [lindex $lines $first]]
    set count 0
    foreach line [lrange $lines $first+1 $last-1] {
        if {![hopcoil::netlist::is_element $line]} {
            continue
        }
        set parts [hopcoil::netlist::element $line]
        set nodes [dict get $parts nodes]
        set params [dict get $parts params]
        set model [dict get $parts model]

        # Put each spiral's met5 resistor in place
        if {$model eq "hopcoil_spiral"} {
            set piece "vdd__m5_10_20n$count"
            set ends [expr {[lindex $nodes 1] eq "outn" ? "[lindex $nodes 1] $piece" : "$piece [lindex $nodes 1]"}]
            lappend result "R$count $ends sky130_fd_pr__res_generic_m5 w=14.31 l=2.70603k" "Rw$count $piece vdd 0.01"
            incr count
            continue
        }

        # Split each MOS into its fingers
        if {[string match sky130_fd_pr__?fet_01v8 $model]} {
            set fingers [expr {[dict get $params nf] * [dict get $params m]}]
            set width [expr {double([dict get $params w]) / [dict get $params nf]}]
            lassign $nodes d g s b
            for {set i 0} {$i < $fingers} {incr i} {
                set source $s
                if {$s eq "tail" && $d in {outp outn}} {
                    set source "tail__a_5_5n$count"
                    lappend result "Rw$count $source tail 0.5"
                }
                set ends [expr {$i % 2 ? "$source $g $d" : "$d $g $source"}]
                set area [expr {$width * 0.29}]
                set perimeter [expr {2 * ($width + 0.29)}]
                lappend result [format "X%d %s %s %s w=%g l=%g nf=1 ad=%g as=%g pd=%g ps=%g" $count $ends $b $model \
                    $width [dict get $params l] $area $area $perimeter $perimeter]
                incr count
            }
            continue
        }
        lappend result "X$count [join $nodes] $model [dict get $parts rest]"
        incr count
    }
    lappend result ".ends hopcoil_vco"
    return [join $result \n]\n
}

# Load the kit at tt as signoff's own header does
set tt_header "* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1"
foreach part {continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
              continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes
              continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells
              rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin} {
    append tt_header "\n.include PDK_ROOT/sky130A/libs.tech/combined/$part.spice"
}
append tt_header "\n.option seed=1\n.temp 27\n.param vdd=1.8"

# Run a bench script with signoff's environment set by hand
proc run_bench {script name netlist sizes_path} {
    set dir [file join $::folder $name]
    file mkdir $dir
    # Select the kit's compatibility mode as signoff's runs do
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel [string map [list PDK_ROOT $::env(PDK_ROOT)] $::tt_header]
    close $channel
    set begun [clock milliseconds]
    set status [catch {exec env SPICE_USERINIT_DIR=$dir SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$dir \
        SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.8 SIGNOFF_RES=typ SIGNOFF_CAP=typ \
        HOPCOIL_SIZES=$sizes_path HOPCOIL_SPIRAL=sizes \
        tclsh [file join $::root benches $script] 2>@1} output]
    puts "$script on $name took [format %.1f [expr {([clock milliseconds] - $begun) / 1000.0}]] s, exit status $status"
    return [list $status $output]
}

# Read one printed figure, or an empty string when it is missing
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

puts "substitution"

test bench-vco-pair-hierarchical {both spiral instances of the schematic are replaced by one pair} -body {
    set swap [hopcoil::netlist::pair $standin hopcoil_vco $w $body 0.01 $model]
    list [dict get $swap replaced_p] [dict get $swap replaced_n] [dict get $swap instance] \
        [llength [dict get $swap expanded]] [regexp -all -line {^R1_XL} [dict get $swap text]]
} -result [list "R1_XL1 vdd outp sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1" \
    "R1_XL2 vdd outn sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1" \
    "Xspiral_pair vdd outp vdd outn 0 hopcoil_spiral_pair" 2 0]

test bench-vco-pair-flat {the flat form's resistors are found over their pieces and in either order} -body {
    set swap [hopcoil::netlist::pair [flatten $standin] hopcoil_vco $w $body 0.01 $model]
    list [dict get $swap instance] [llength [dict get $swap expanded]]
} -result [list "Xspiral_pair vdd__m5_10_20n0 outp vdd__m5_10_20n1 outn 0 hopcoil_spiral_pair" 0]

test bench-vco-pair-none {no spiral of the drawn size fails and names the rule and what was found} -body {
    hopcoil::netlist::pair $standin hopcoil_vco $w [expr {$body * 1.011}] 0.01 $model
} -returnCodes error -match glob -result "*side p matched no resistor by the rule *L within 1% of 2735.8*R1_XL1 vdd outp*"

test bench-vco-pair-width-inside {a width 0.9% off still matches} -body {
    dict get [hopcoil::netlist::pair $standin hopcoil_vco [expr {$w * 1.009}] $body 0.01 $model] instance
} -result "Xspiral_pair vdd outp vdd outn 0 hopcoil_spiral_pair"

test bench-vco-pair-two {two spirals on side n fail and show both} -body {
    set text [string map {"XL2 vdd outn hopcoil_spiral" "XL2 vdd outn hopcoil_spiral\nXL3 outn vdd hopcoil_spiral"} $standin]
    hopcoil::netlist::pair $text hopcoil_vco $w $body 0.01 $model
} -returnCodes error -match glob -result "*side n matched 2 resistors, not one*R1_XL2 vdd outn*R1_XL3 outn vdd*"

test bench-vco-pair-multiple {a spiral with m=2 does not match} -body {
    set text [string map {"R1 a b sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1" "R1 a b sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=2"} $standin]
    hopcoil::netlist::pair $text hopcoil_vco $w $body 0.01 $model
} -returnCodes error -match glob -result "*side p matched no resistor*"

test bench-vco-expand-extra {a spiral subcircuit that holds more than its resistor is not expanded} -body {
    set text [string map {"R1 a b sky130_fd_pr__res_generic_m5" "C1 a 0 1f\nR1 a b sky130_fd_pr__res_generic_m5"} $standin]
    hopcoil::netlist::expand $text
} -returnCodes error -match glob -result "*hopcoil_spiral must hold one sky130_fd_pr__res_generic_m5*holds 2 elements*"

test bench-vco-expand-undefined {a spiral instance with no definition fails} -body {
    hopcoil::netlist::expand ".subckt top vdd out\nXL1 vdd out hopcoil_spiral\n.ends"
} -returnCodes error -match glob -result "*instantiates hopcoil_spiral, which the netlist does not define*"

test bench-vco-pair-no-cell {a netlist without the cell fails} -body {
    hopcoil::netlist::pair ".subckt other a b\n.ends" hopcoil_vco $w $body 0.01 $model
} -returnCodes error -match glob -result "*defines no subcircuit hopcoil_vco*"

foreach {name k} {positive 0.01 negative -0.02} {
    test bench-vco-coupling-$name "k of $k reaches the K line with its sign" -body {
        set swap [hopcoil::netlist::pair $standin hopcoil_vco $w $body $k $model]
        regexp -inline -line {^K.*$} [dict get $swap text]
    } -result [list "Kpair Ls_p Ls_n $k"]
}

test bench-vco-coupling-range {a coupling of 1 or more fails} -body {
    hopcoil::netlist::spiral_pair pair $model 1.0
} -returnCodes error -match glob -result "*between -1 and 1*"

test bench-vco-pair-model {each side holds a copy of the spiral model on its own nodes} -body {
    set lines [split [hopcoil::netlist::spiral_pair pair $model 0.01] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 10] [lsearch -inline $lines Rsi_b_n*]
} -result [list ".subckt pair a_p b_p a_n b_n sub" "Ls_p a_p mid_p 3.900000e-09" \
    "Ls_n a_n mid_n 3.900000e-09" "Rsi_b_n ox_b_n sub 4.000000e+02"]

puts "devices"

test bench-vco-pair-side-hierarchical {the schematic has one device on each side} -body {
    set devices [vcobench::devices [dict get [hopcoil::netlist::pair $standin hopcoil_vco $w $body 0.01 $model] text]]
    list [llength $devices] [lmap device [vcobench::pair_side $devices p] {dict get $device gm}] \
        [lmap device [vcobench::pair_side $devices n] {dict get $device name}]
} -result [list 18 {{@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]}} xdut.xm2]

test bench-vco-pair-side-flat {the flat form has every finger on its side, pieces folded} -body {
    set devices [vcobench::devices [dict get [hopcoil::netlist::pair [flatten $standin] hopcoil_vco $w $body 0.01 $model] text]]
    set side [vcobench::pair_side $devices p]
    list [llength $side] [lsort -unique [lmap device $side {lindex [dict get $device nets] 2}]] \
        [lindex [dict get [lindex $side 1] nodes] 0]
} -result {8 {outp tail} xdut.tail__a_5_5n3}

test bench-vco-pair-side-missing {a netlist without pair devices fails} -body {
    vcobench::pair_side {} p
} -returnCodes error -match glob -result "*no nfet of side p*"

test bench-vco-devices-nested {devices in own subcircuits are found with their nets mapped} -body {
    set text ".subckt inv in out vdd vss\nXN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2\nXP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4\n.ends\n"
    append text ".subckt hopcoil_vco vdd vdd_buf vss vtune band\[3\] band\[2\] band\[1\] band\[0\] outp outn clk\nXI1 outp mid vdd_buf vss inv\n.ends"
    lmap device [vcobench::devices $text] {list [dict get $device name] [dict get $device type] [dict get $device nodes] [dict get $device gm]}
} -result {{xdut.xi1.xn n {xdut.mid outp 0 0} {@m.xdut.xi1.xn.msky130_fd_pr__nfet_01v8[gm]}} {xdut.xi1.xp p {xdut.mid outp vdd_buf vdd_buf} {@m.xdut.xi1.xp.msky130_fd_pr__pfet_01v8[gm]}}}

test bench-vco-ports-order {pins in another order fail} -body {
    vcobench::ports ".subckt hopcoil_vco vdd vss vdd_buf vtune band\[3\] band\[2\] band\[1\] band\[0\] outp outn clk\n.ends"
} -returnCodes error -match glob -result "*has the pins 'vdd vss vdd_buf*"

puts "parsers"

test bench-vco-figures {figure lines are read} -body {
    vcobench::figures "Note: x\ngm_p = 8.3e-03\n gm_n = 8.4e-03\n" {gm_p gm_n}
} -result {gm_p 0.0083 gm_n 0.0084}

foreach {name line} {word {gm_p = failed} trail {gm_p = 8.3e-03 S} nan {gm_p = nan} empty {gm_p =}} {
    test bench-vco-figures-garbled-$name "a garbled figure line '$line' fails" -body {
        vcobench::figures "$line\ngm_n = 1\n" {gm_p gm_n}
    } -returnCodes error -match glob -result "*ngspice printed 'gm_p =*not a finite number*"
}

test bench-vco-figures-missing {a missing figure line fails} -body {
    vcobench::figures "gm_p = 1\n" {gm_p gm_n}
} -returnCodes error -match glob -result "*printed no line 'gm_n = number'*"

test bench-vco-figures-twice {a figure printed twice fails} -body {
    vcobench::figures "gm_p = 1\ngm_p = 2\n" {gm_p}
} -returnCodes error -match glob -result "*printed gm_p 2 times*"

test bench-vco-table-garbled {a garbled table line fails} -body {
    set path [file join $folder garbled.txt]
    set channel [open $path w]
    puts $channel " time vd idd\n 0 1 2\n 1e-12 x 3"
    close $channel
    vcobench::table $path {vd idd}
} -returnCodes error -match glob -result "*line 3 of*holds 'x'*"

test bench-vco-table-columns {a table with other columns fails} -body {
    set path [file join $folder columns.txt]
    set channel [open $path w]
    puts $channel " time vd\n 0 1\n 1e-12 2"
    close $channel
    vcobench::table $path {vd idd}
} -returnCodes error -match glob -result "*has the columns 'time vd'*"

test bench-vco-settings-missing {a missing environment variable fails} -body {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    vcobench::settings
} -returnCodes error -result "SIGNOFF_NETLIST is not set"

test bench-vco-ngspice-error {an ngspice error line fails even at exit status 0} -body {
    set deck [file join $folder novector.spice]
    set channel [open $deck w]
    puts $channel "* missing vector\nR1 a 0 1k\nV1 a 0 1\n.control\nset num_threads=1\nop\nprint nosuch\n.endc\n.end"
    close $channel
    vcobench::ngspice $deck [file join $folder novector.log]
} -returnCodes error -match glob -result "*ngspice reported*nosuch is not available*"

test bench-vco-ngspice-exit {a non-zero ngspice exit fails} -body {
    set deck [file join $folder nosub.spice]
    set channel [open $deck w]
    puts $channel "* unknown subcircuit\nX1 a 0 nosub\nV1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end"
    close $channel
    vcobench::ngspice $deck [file join $folder nosub.log]
} -returnCodes error -match glob -result "*ngspice failed on*"

puts "resonance and waveform readers"

test bench-vco-resonance {the rising zero of Im(Y) is interpolated with Re(Y)} -body {
    lassign [vcobench::resonance {2.0e9 2.1e9 2.2e9 2.3e9} {-1e-3 -2e-3 -3e-3 -4e-3} {-3e-3 -1e-3 1e-3 3e-3}] f g
    list [format %.6g $f] [format %.6g $g]
} -result {2.15e+09 -0.0025}

test bench-vco-resonance-none {no rising zero of Im(Y) fails} -body {
    vcobench::resonance {2.0e9 2.1e9} {0 0} {-2e-3 -1e-3}
} -returnCodes error -match glob -result "no resonance*2 to 2.1 GHz"

test bench-vco-resonance-two {two rising zeros of Im(Y) fail} -body {
    vcobench::resonance {2.0e9 2.1e9 2.2e9 2.3e9} {0 0 0 0} {-1 1 -1 1}
} -returnCodes error -match glob -result "*rises through zero 2 times*"

# Sample a hand sine unevenly, rising through zero at 1.1 ns and each period after
set f0 2.4e9
set rise 1.1e-9
set times {}
set wave {}
set t 0.0
set i 0
while {$t <= 4e-9} {
    lappend times $t
    lappend wave [expr {0.8 * sin(2.0 * acos(-1) * $f0 * ($t - $rise))}]
    set t [expr {$t + ($i % 2 ? 3e-12 : 5e-12)}]
    incr i
}

test bench-vco-frequency-sine {the frequency of a hand sine is read from rising crossings} -body {
    near [vcobench::frequency $times $wave 1e-9 3e-9] $f0 1e-4
} -result ok

test bench-vco-crossings-rising {the first crossing is the rising one, not the falling one half a period later} -body {
    set first [lindex [vcobench::crossings $times $wave 1e-9 3e-9] 0]
    expr {abs($first - $rise) < 0.2e-12}
} -result 1

test bench-vco-frequency-flat {a waveform that does not cross zero fails} -body {
    vcobench::frequency {0 1e-9 2e-9} {0.1 0.2 0.1} 0 2e-9
} -returnCodes error -match glob -result "0 rising zero crossings*too few*"

test bench-vco-peak {the peak of a hand sine is its amplitude} -body {
    near [vcobench::peak $times $wave 1e-9 3e-9] 0.8 1e-3
} -result ok

test bench-vco-mean-uneven {the mean weighs each interval by its width} -body {
    vcobench::mean {0 1 3 4} {0 1 3 4} 0 4
} -result 2.0

puts "pickers"

foreach {name values mode result} {
    least-first {1.0 2.0 3.0} least {1.0 0}
    least-last {3.0 2.0 1.0} least {1.0 2}
    greatest-first {3.0 2.0 1.0} greatest {3.0 0}
    greatest-last {1.0 2.0 3.0} greatest {3.0 2}
} {
    test bench-vco-extreme-$name "the $mode of $values" -body {
        vcobench::extreme $values $mode
    } -result $result
}

foreach {name ranges result} {
    lower-first {{2.30 2.40} {2.35 2.45}} 50
    higher-first {{2.35 2.45} {2.30 2.40}} 50
    reversed-ends {{2.40 2.30} {2.45 2.35}} 50
    narrow-second {{2.30 2.40} {2.38 2.43}} 40
    narrow-first {{2.38 2.43} {2.30 2.40}} 40
    gap-higher-second {{2.30 2.40} {2.45 2.50}} -100
    gap-higher-first {{2.45 2.50} {2.30 2.40}} -100
} {
    test bench-vco-overlap-$name "overlap of $ranges" -body {
        lassign [vcobench::overlap $ranges] percent k
        list [format %.6g $percent] $k
    } -result [list $result 0]
}

test bench-vco-overlap-least-last {the least overlap is found at the last pair} -body {
    lassign [vcobench::overlap {{2.30 2.40} {2.35 2.45} {2.43 2.53}}] percent k
    list [format %.6g $percent] $k
} -result {20 1}

test bench-vco-overlap-least-first {the least overlap is found at the first pair} -body {
    lassign [vcobench::overlap {{2.43 2.53} {2.35 2.45} {2.30 2.40}}] percent k
    list [format %.6g $percent] $k
} -result {20 0}

test bench-vco-overlap-flat {a band that does not tune fails} -body {
    vcobench::overlap {{2.30 2.30} {2.35 2.45}}
} -returnCodes error -match glob -result "*does not tune*"

# Hand maxima of two devices, one led by VGD and one by reverse VBS
set pick_devices [list [dict create name xdut.a type n] [dict create name xdut.b type p]]
set by_gd {s0_ds 1.2 s0_gs 1.0 s0_gd 1.9 s0_bs 0.9 s0_fw 0.1 s1_ds 0.5 s1_gs 0.6 s1_gd 0.7 s1_bs 0.8 s1_fw 0.25}
set by_bs {s0_ds 1.2 s0_gs 1.0 s0_gd 1.5 s0_bs 0.9 s0_fw 0.1 s1_ds 0.5 s1_gs 0.6 s1_gd 0.7 s1_bs 1.7 s1_fw 0.05}
# Swap the two devices
proc swapped {values} {
    set result {}
    dict for {key value} $values {
        dict set result [string map {s0_ s1_ s1_ s0_} $key] $value
    }
    return $result
}

foreach {name values devices result} [list \
    gd-first $by_gd $pick_devices {{1.9 xdut.a VGD} {0.25 xdut.b {forward body junction}}} \
    gd-last [swapped $by_gd] [lreverse $pick_devices] {{1.9 xdut.a VGD} {0.25 xdut.b {forward body junction}}} \
    bs-last $by_bs $pick_devices {{1.7 xdut.b {reverse VBS}} {0.1 xdut.a {forward body junction}}} \
    bs-first [swapped $by_bs] [lreverse $pick_devices] {{1.7 xdut.b {reverse VBS}} {0.1 xdut.a {forward body junction}}}] {
    test bench-vco-stress-pick-$name "the stress picker with hand maxima ($name)" -body {
        set picked [vcobench::stress_pick $devices $values]
        list [dict get $picked stress] [dict get $picked forward]
    } -result $result
}

# Run the stress lines of ngspice on hand voltages
#
# Before 5 ns every pair sits at 3 V, which the window must leave out.
proc hand_stress {devices voltages} {
    set lines [list "* hand voltages for the stress lines"]
    foreach {node volts} $voltages {
        lappend lines "V$node $node 0 pwl(0 3 4n 3 4.1n $volts 10n $volts)"
    }
    lappend lines ".control" "set num_threads=1" "tran 10p 10n"
    lappend lines {*}[vcobench::stress_control $devices 5e-9]
    lappend lines ".endc" ".end"
    set deck [file join $::folder stress.spice]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [vcobench::ngspice $deck [file join $::folder stress.log]]
    set values [vcobench::figures $output [vcobench::stress_names $devices]]
    set picked [vcobench::stress_pick $devices $values]
    return [lmap key {stress forward} {lreplace [dict get $picked $key] 0 0 [format %.4g [lindex [dict get $picked $key] 0]]}]
}

set nfet [dict create name xdut.n type n nodes {d1 g1 s1 0}]
set pfet [dict create name xdut.p type p nodes {d2 g2 s2 b2}]

test bench-vco-stress-nfet-gd {an nfet led by VGD, with its lower terminal as source} -body {
    hand_stress [list $nfet] {d1 1.2 g1 -0.5 s1 0.4}
} -result {{1.7 xdut.n VGD} {-0.4 xdut.n {forward body junction}}}

test bench-vco-stress-nfet-bs {an nfet led by reverse VBS, its drain below its source} -body {
    hand_stress [list $nfet] {d1 1.8 g1 1.9 s1 1.9}
} -result {{1.8 xdut.n {reverse VBS}} {-1.8 xdut.n {forward body junction}}}

test bench-vco-stress-pfet-bs {a pfet led by reverse VBS} -body {
    hand_stress [list $pfet] {d2 -0.2 g2 0.5 s2 0.3 b2 1.8}
} -result {{1.5 xdut.p {reverse VBS}} {-1.5 xdut.p {forward body junction}}}

test bench-vco-stress-pfet-forward {a pfet with its drain above its body} -body {
    hand_stress [list $pfet] {d2 2.0 g2 1.0 s2 1.8 b2 1.8}
} -result {{1 xdut.p VGD} {0.2 xdut.p {forward body junction}}}

test bench-vco-stress-both-orders {the larger of two devices wins in either order} -body {
    set voltages {d1 1.2 g1 -0.5 s1 0.4 d2 1.0 g2 1.0 s2 1.9 b2 1.0}
    list [hand_stress [list $nfet $pfet] $voltages] [hand_stress [list $pfet $nfet] $voltages]
} -result [lrepeat 2 {{1.7 xdut.n VGD} {0.9 xdut.p {forward body junction}}}]

puts "benches on the stand-in"

set standin_path [file join $cases vco_standin.spice]
set wide [file join $cases vco_sizes_standin_wide.tcl]

test bench-vco-startup-standin {the startup bench prints gm_rp on the stand-in at tt} -body {
    lassign [run_bench startup.tcl standin $standin_path [file join $cases vco_sizes_standin.tcl]] status output
    puts $output
    list $status [hopcoil::finite [figure $output gm_rp]]
} -result {0 1}

test bench-vco-startup-wide {the startup bench prints gm_rp on the stand-in with a sweep that holds band 0} -body {
    lassign [run_bench startup.tcl wide $standin_path $wide] status output
    puts $output
    set ::startup $output
    list $status [hopcoil::finite [figure $output gm_rp]] \
        [expr {[figure $output gm_rp] == min([figure $output gm_rp_band0], [figure $output gm_rp_band15])}]
} -result {0 1 1}

test bench-vco-startup-flat {gm summed over the flat form's fingers is within 5% of the schematic's devices} -body {
    set path [file join $folder standin_flat.spice]
    set channel [open $path w]
    puts -nonewline $channel [flatten $standin]
    close $channel
    lassign [run_bench startup.tcl flat $path $wide] status output
    puts $output
    list $status [near [figure $output gm_ms_band15] [figure $::startup gm_ms_band15] 0.05]
} -result {0 ok}

test bench-vco-startup-coupling {the frequency rises with k, as M > 0 lowers 2(Ls - M)} -body {
    set path [file join $folder sizes_negative.tcl]
    set negative [hopcoil::sizes::read $wide]
    dict set negative vco k -0.01
    hopcoil::sizes::write $path "tests/bench_vco.test with k of -0.01" $negative
    lassign [run_bench startup.tcl negative $standin_path $path] status output
    set ratio [expr {[figure $::startup f_osc_ghz_band15] / [figure $output f_osc_ghz_band15]}]
    list $status [near $ratio [expr {sqrt(1.01 / 0.99)}] 0.002]
} -result {0 ok}

test bench-vco-startup-nomatch {the startup bench fails when the spiral does not match} -body {
    set path [file join $folder nospiral.spice]
    set channel [open $path w]
    puts $channel [string map {L=2706.03 L=2000} $standin]
    close $channel
    lassign [run_bench startup.tcl nomatch $path $wide] status output
    list $status [string match "*side p matched no resistor*" $output]
} -result {1 1}

test bench-vco-tune-standin {one tune run on the stand-in prints every figure and brackets the startup frequencies} -body {
    lassign [run_bench tune.tcl tune $standin_path $wide] status output
    puts $output
    set figures [lmap name {f_low_ghz f_high_ghz overlap_min_pct swing_min_vpk idd_ma stress_max_v forward_max_v} {
        hopcoil::finite [figure $output $name]
    }]
    set brackets [lmap band {00 15} {
        set f [figure $::startup f_osc_ghz_band[scan $band %d]]
        expr {[figure $output f_ghz_band${band}_low] < $f && $f < [figure $output f_ghz_band${band}_high]}
    }]
    set rows [llength [split [string trim [hopcoil::slurp [file join $folder tune tune_states.txt] CASE test]] \n]]
    list $status $figures $brackets $rows [string match "*stress_max_v is set by *" $output]
} -result {0 {1 1 1 1 1 1 1} {1 1} 33 1}

# Hold the reach of vtune by hand
test bench-vco-reach-inside "a target 1% above the low end and 3% below the high end reaches 1%" -body {
    format %.6g [vcobench::reach 2.4e9 2.376e9 2.472e9]
} -result 1

test bench-vco-reach-swapped "the two ends count in either order" -body {
    format %.6g [vcobench::reach 2.4e9 2.472e9 2.376e9]
} -result 1

test bench-vco-reach-high-side "the high end sets the reach when it lies nearer" -body {
    format %.6g [vcobench::reach 2.4e9 2.328e9 2.424e9]
} -result 1

test bench-vco-reach-outside "a target above both ends reaches a negative share" -body {
    format %.6g [vcobench::reach 2.4e9 2.3e9 2.376e9]
} -result -1

test bench-vco-reach-garbled "a garbled frequency stops the reach" -body {
    vcobench::reach 2.4e9 abc 2.5e9
} -returnCodes error -match glob -result "*positive frequencies*"

cleanupTests
