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
set driven $vcobench::driven

# Write the stand-in as Magic and signoff would extract it
#
# Spirals become met5 resistors with a piece on their vdd end, side n
# written from its tank end, and each gets a body net that couples to
# its tank and to vss. Every finger of every multiple becomes a device
# of its own, with drain and source swapped on every other one, and each
# pair finger's source sits on its own piece of tail.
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
            set net "net_${count}_0_m5"
            lappend result "Cw${count}a $net [lindex $nodes 1] 3.03791e-14" "Cw${count}b $net vss 2.1656e-13" \
                "Rfloat$count $net 0 1e15"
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
    set swap [hopcoil::netlist::pair $standin hopcoil_vco $w $body 0.01 $model 1.0 $driven]
    list [dict get $swap replaced_p] [dict get $swap replaced_n] [dict get $swap instance] \
        [llength [dict get $swap expanded]] [regexp -all -line {^R1_XL} [dict get $swap text]]
} -result [list "R1_XL1 vdd outp sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1" \
    "R1_XL2 vdd outn sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1" \
    "Xspiral_pair vdd outp vdd outn vss hopcoil_spiral_pair" 2 0]

test bench-vco-pair-flat {the flat form's resistors are found over their pieces and in either order} -body {
    set swap [hopcoil::netlist::pair [flatten $standin] hopcoil_vco $w $body 0.01 $model 1.0 $driven]
    list [dict get $swap instance] [llength [dict get $swap expanded]]
} -result [list "Xspiral_pair vdd__m5_10_20n0 outp vdd__m5_10_20n1 outn vss hopcoil_spiral_pair" 0]

test bench-vco-pair-none {no spiral of the drawn size fails and names the rule and what was found} -body {
    hopcoil::netlist::pair $standin hopcoil_vco $w [expr {$body * 1.011}] 0.01 $model 1.0 $driven
} -returnCodes error -match glob -result "*side p matched no resistor by the rule *L within 1% of 2735.8*R1_XL1 vdd outp*"

test bench-vco-pair-width-inside {a width 0.9% off still matches} -body {
    dict get [hopcoil::netlist::pair $standin hopcoil_vco [expr {$w * 1.009}] $body 0.01 $model 1.0 $driven] instance
} -result "Xspiral_pair vdd outp vdd outn vss hopcoil_spiral_pair"

test bench-vco-pair-two {two spirals on side n fail and show both} -body {
    set text [string map {"XL2 vdd outn hopcoil_spiral" "XL2 vdd outn hopcoil_spiral\nXL3 outn vdd hopcoil_spiral"} $standin]
    hopcoil::netlist::pair $text hopcoil_vco $w $body 0.01 $model 1.0 $driven
} -returnCodes error -match glob -result "*side n matched 2 resistors, not one*R1_XL2 vdd outn*R1_XL3 outn vdd*"

test bench-vco-pair-multiple {a spiral with m=2 does not match} -body {
    set text [string map {"R1 a b sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1" "R1 a b sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=2"} $standin]
    hopcoil::netlist::pair $text hopcoil_vco $w $body 0.01 $model 1.0 $driven
} -returnCodes error -match glob -result "*side p matched no resistor*"

test bench-vco-expand-extra {a spiral subcircuit that holds more than its resistor is not expanded} -body {
    set text [string map {"R1 a b sky130_fd_pr__res_generic_m5" "C1 a 0 1f\nR1 a b sky130_fd_pr__res_generic_m5"} $standin]
    hopcoil::netlist::expand $text
} -returnCodes error -match glob -result "*hopcoil_spiral must hold one sky130_fd_pr__res_generic_m5*holds 2 elements*"

test bench-vco-expand-undefined {a spiral instance with no definition fails} -body {
    hopcoil::netlist::expand ".subckt top vdd out\nXL1 vdd out hopcoil_spiral\n.ends"
} -returnCodes error -match glob -result "*instantiates hopcoil_spiral, which the netlist does not define*"

test bench-vco-pair-no-cell {a netlist without the cell fails} -body {
    hopcoil::netlist::pair ".subckt other a b\n.ends" hopcoil_vco $w $body 0.01 $model 1.0 $driven
} -returnCodes error -match glob -result "*defines no subcircuit hopcoil_vco*"

foreach {name k} {positive 0.01 negative -0.02} {
    test bench-vco-coupling-$name "k of $k reaches the K line with its sign" -body {
        set swap [hopcoil::netlist::pair $standin hopcoil_vco $w $body $k $model 1.0 $driven]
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

puts "substitution on an extraction"

set extracted [hopcoil::slurp [file join $cases vco_extracted.spice] CASE test]

# Substitute the stand-in extraction with the stand-in's spiral
proc swap_extracted {text {scale 1.0}} {
    hopcoil::netlist::pair $text hopcoil_vco $::w $::body 0.01 $::model $scale $::driven
}

# Drop the lines that begin with the given element names
proc without {text names} {
    join [lmap line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] in $names} continue
        set line
    }] \n
}

# Add lines just before the end of the cell
proc with {text lines} {
    string map [list ".ends hopcoil_vco" "[join $lines \n]\n.ends hopcoil_vco"] $text
}

test bench-vco-extracted-match {both spirals of the extraction are found over their pieces, side n written from its tank end} -body {
    set swap [swap_extracted $extracted]
    list [dict get $swap extraction] [lindex [dict get $swap replaced_p] 0] [lindex [dict get $swap replaced_n] 0] \
        [dict get $swap instance]
} -result [list 1 R0 R1 "Xspiral_pair vdd__m5_10_20n0 outp__m4_150_40n0 vdd__m5_290_20n0 outn__m4_300_40n0 vss hopcoil_spiral_pair"]

test bench-vco-extracted-substrate {the models' substrate node is the cell's vss, not node 0} -body {
    set instance [dict get [swap_extracted $extracted] instance]
    list [lindex $instance 5] [lsearch -exact $instance 0]
} -result {vss -1}

test bench-vco-extracted-none {an extraction whose spirals are 1.1% too long matches nothing and shows the rule and the resistors seen} -body {
    swap_extracted [string map {l=2.70603k l=2.73580k} $extracted]
} -returnCodes error -match glob -result "*side p matched no resistor by the rule*L within 1% of 2706.03 um*R0 vdd__m5_10_20n0 outp__m4_150_40n0 *; R1 outn__m4_300_40n0*"

test bench-vco-extracted-width-past {a width 1.1% over the drawn one matches nothing} -body {
    swap_extracted [string map {w=14.31 w=14.4674} $extracted]
} -returnCodes error -match glob -result "*side p matched no resistor*W within 1% of 14.31 um*"

test bench-vco-extracted-length-inside {a length 0.9% over the drawn one still matches} -body {
    dict get [swap_extracted [string map {l=2.70603k l=2.73038k} $extracted]] instance
} -result "Xspiral_pair vdd__m5_10_20n0 outp__m4_150_40n0 vdd__m5_290_20n0 outn__m4_300_40n0 vss hopcoil_spiral_pair"

test bench-vco-extracted-three {a third matching resistor on side p fails and shows both} -body {
    swap_extracted [with $extracted {"R18 outp__a_250_5n0 vdd sky130_fd_pr__res_generic_m5 w=14.31 l=2.70603k"}]
} -returnCodes error -match glob -result "*side p matched 2 resistors, not one, by the rule *: R0 vdd__m5_10_20n0 *; R18 outp__a_250_5n0 vdd *"

test bench-vco-extracted-stray {a third resistor of the spiral's size on neither side fails and names it} -body {
    swap_extracted [with $extracted {"R18 vdd bp0 sky130_fd_pr__res_generic_m5 w=14.31 l=2.70603k"}]
} -returnCodes error -match glob -result "*1 resistors of the spiral's size lie on neither side*R18 vdd bp0*"

test bench-vco-extracted-body {each body net is deleted with its capacitors and float tie, and is logged} -body {
    set swap [swap_extracted $extracted]
    set text [dict get $swap text]
    list [dict get $swap bodies p net] [dict get $swap bodies p capacitors] [format %.5g [expr {[dict get $swap bodies p farads] * 1e15}]] \
        [dict get $swap bodies n ties] [regexp -all {net_0_0_m5|net_227_84_0_m5|Rfloat} $text] \
        [lsearch -all -inline -glob [vcobench::summary $swap [dict create sheet 0.029 nominal 0.029 res nom temp 27 rho 1.0]] "body net of side*"]
} -result [list net_0_0_m5 {Cw0 Cw1 Cw2} 247.43 Rfloat1 0 [list \
    "body net of side p: deleted net_0_0_m5 with 3 capacitors of 247.4 fF in all and the float tie Rfloat0" \
    "body net of side n: deleted net_227_84_0_m5 with 3 capacitors of 247.4 fF in all and the float tie Rfloat1"]]

test bench-vco-extracted-body-extra {a further capacitor on a body net is deleted and counted in the total} -body {
    set swap [swap_extracted [with $extracted {"Cw11 net_0_0_m5 tail 1.5e-15"}]]
    list [dict get $swap bodies p capacitors] [format %.5g [expr {[dict get $swap bodies p farads] * 1e15}]] \
        [regexp {Cw11} [dict get $swap text]]
} -result {{Cw0 Cw1 Cw2 Cw11} 248.93 0}

test bench-vco-extracted-body-pieces {a body net in two pieces is one net, both pieces deleted} -body {
    set swap [swap_extracted [with $extracted {"Cw11 net_0_0_m5__2 outp 1e-15" "Rfloat2 net_0_0_m5__2 0 1e15"}]]
    list [dict get $swap bodies p capacitors] [dict get $swap bodies p ties]
} -result {{Cw0 Cw1 Cw2 Cw11} {Rfloat0 Rfloat2}}

test bench-vco-extracted-keep {every other element stays as it was, but the wire resistors} -body {
    set swap [swap_extracted $extracted 2.0]
    set before [lmap line [split $extracted \n] {
        if {[regexp {^(R0|R1|Rw|Cw[0-5] |Rfloat)} $line]} continue
        set line
    }]
    set after [split [dict get $swap text] \n]
    list [llength [lmap line $before {if {$line in $after} continue; set line}]] \
        [llength [lsearch -all -regexp $after {^(X|Cw)}]]
} -result {0 22}

test bench-vco-extracted-two-bodies {two nets that could be side p's body net fail and are named} -body {
    swap_extracted [with $extracted {"Cw11 net_40_40_m1 outp__a_250_5n0 1e-16" "Rfloat2 net_40_40_m1 0 1e15"}]
} -returnCodes error -match glob -result "*side p has 2 body nets by the rule *, not one: net_0_0_m5, net_40_40_m1 couple to outp"

test bench-vco-extracted-body-both {a body net that couples to both tanks is a second body net of side n} -body {
    swap_extracted [with $extracted {"Cw11 net_0_0_m5 outn 1e-16"}]
} -returnCodes error -match glob -result "*side n has 2 body nets*net_0_0_m5, net_227_84_0_m5 couple to outn"

test bench-vco-extracted-no-body {an extraction whose side p has no body net fails} -body {
    swap_extracted [without $extracted {Cw0 Cw1 Cw2 Rfloat0}]
} -returnCodes error -match glob -result "*side p has no body net by the rule*which an extraction (a netlist without a hopcoil_spiral subcircuit) must hold*"

test bench-vco-extracted-body-uncoupled {a body net that does not couple to its tank is none} -body {
    swap_extracted [without $extracted {Cw3}]
} -returnCodes error -match glob -result "*side n has no body net*no such net couples to outn"

test bench-vco-extracted-body-busy {a net that also touches a wire resistor is no body net} -body {
    swap_extracted [with $extracted {"Rw10 net_0_0_m5 vss 1"}]
} -returnCodes error -match glob -result "*side p has no body net*"

test bench-vco-extracted-substrate-untied {an untied substrate with its Rsubstrate is no body net} -body {
    set text [string map {"net_0_0_m5 vss" "net_0_0_m5 untied_substrate" "outp vss" "outp untied_substrate"} $extracted]
    set swap [swap_extracted [with $text {"Rfloat2 untied_substrate 0 1e15" "Rsubstrate untied_substrate 0 1m"}] 2.0]
    list [dict get $swap bodies p capacitors] [regexp -all -line {^(Rfloat2 untied_substrate 0 1e15|Rsubstrate untied_substrate 0 1m)$} [dict get $swap text]]
} -result {{Cw0 Cw1 Cw2} 2}

test bench-vco-flat-no-body {the flat form without body nets is an extraction and fails} -body {
    hopcoil::netlist::pair [without [flatten $standin] {Cw0a Cw0b Rfloat0 Cw1a Cw1b Rfloat1}] hopcoil_vco $w $body 0.01 $model 1.0 $driven
} -returnCodes error -match glob -result "*side p has no body net*"

test bench-vco-flat-schematic-rule {the same flat form with a hopcoil_spiral subcircuit counts as a schematic, which may hold no body net} -body {
    set text [without [flatten $standin] {Cw0a Cw0b Rfloat0 Cw1a Cw1b Rfloat1}]
    append text ".subckt hopcoil_spiral a b\nR1 a b sky130_fd_pr__res_generic_m5 W=14.31 L=2706.03 m=1\n.ends\n"
    set swap [hopcoil::netlist::pair $text hopcoil_vco $w $body 0.01 $model 1.0 $driven]
    list [dict get $swap extraction] [dict get $swap bodies p net] [dict get $swap bodies n capacitors]
} -result {0 {} {}}

test bench-vco-schematic-no-body {the schematic stand-in reports no body net and no scaling} -body {
    set swap [hopcoil::netlist::pair $standin hopcoil_vco $w $body 0.01 $model 1.0 $driven]
    set log [vcobench::summary $swap [dict create sheet 0.029 nominal 0.029 res nom temp 27 rho 1.0]]
    list [dict get $swap extraction] [lsearch -all -inline -glob $log "body net of side*"] [lsearch -inline -glob $log "scaled*"]
} -result [list 0 [list "body net of side p: none, as a schematic has none; deleted 0 capacitors" \
    "body net of side n: none, as a schematic has none; deleted 0 capacitors"] \
    "scaled 0 wire resistors by 1: met5 sheet 0.029 over 0.029 ohm/sq at res nom, times rho at 27 C over rho at 27 C, 1"]

test bench-vco-schematic-built {the built schematic substitutes with every node on a DC path} -body {
    set sizes_built [hopcoil::sizes::read [file join $root build sizes.tcl]]
    set text [hopcoil::slurp [file join $root build spice hopcoil_vco.spice] CASE test]
    set swap [hopcoil::netlist::pair $text hopcoil_vco [dict get $sizes_built spiral w] [dict get $sizes_built spiral body_length] \
        0.01 $model 1.0 $driven]
    list [dict get $swap extraction] [dict get $swap instance] [llength [dict get $swap scaled]]
} -result {0 {Xspiral_pair vdd outp vdd outn vss hopcoil_spiral_pair} 0}

puts "wire resistors"

# Hold the factor at ss_hot by hand from the kit's figures: met5 sheet
# 0.036 (high) over 0.029 (nom) ohm/sq, tc1 0.0035, tc2 -7.5e-7, tref 30
set ss_hot [expr {0.036 / 0.029 * (1 + 0.0035 * 95 - 7.5e-7 * 95 ** 2) / (1 - 0.0035 * 3 - 7.5e-7 * 9)}]

test bench-vco-wire-factor-ss-hot "the kit's factor at res high and 125 C is [format %.6g $ss_hot]" -body {
    near [dict get [hopcoil::netlist::wire_factor [hopcoil::stack::read] high 125] factor] $ss_hot 1e-6
} -result ok

test bench-vco-wire-factor-made-up {a made-up stack gives the sheet ratio times the rho ratio} -body {
    set stack {res {nom {m5_sheet_ohm 0.02} high {m5_sheet_ohm 0.03} low {m5_sheet_ohm 0.01}} tc {tc1 0.004 tc2 0.0 tref 27.0}}
    lmap {res temp} {high 77 low 77 high 27 nom -23} {
        format %.6g [dict get [hopcoil::netlist::wire_factor $stack $res $temp] factor]
    }
} -result {1.8 0.6 1.5 0.8}

test bench-vco-wire-factor-tt {the kit's factor at nom and 27 C is 1} -body {
    dict get [hopcoil::netlist::wire_factor [hopcoil::stack::read] nom 27] factor
} -result 1.0

foreach {name res temp} {typ typ 27 garbled-temp high hot} {
    test bench-vco-wire-factor-$name "a res corner of $res at $temp C fails" -body {
        hopcoil::netlist::wire_factor [hopcoil::stack::read] $res $temp
    } -returnCodes error -match glob -result "netlist: the *"
}

test bench-vco-wire-scaled {wire resistors are scaled, float ties, Rsubstrate, signoff's ties and kit devices are not} -body {
    set text [with $extracted {"R18 bp0 vss sky130_fd_pr__res_generic_m4 w=1 l=10" "Rtie0 band[1] band[2] 1m"
        "Rfloat2 untied_substrate 0 1e15" "Rsubstrate untied_substrate 0 1m" "Cw11 untied_substrate vss 1e-15"}]
    set swap [swap_extracted $text 1.5]
    set after [split [dict get $swap text] \n]
    list [llength [dict get $swap scaled]] [lsearch -inline $after "Rw3 *"] [lsearch -inline $after "Rw0 *"] \
        [lsearch -inline $after "R18 *"] [lsearch -inline $after "Rtie0 *"] [lsearch -inline $after "Rfloat2 *"] \
        [lsearch -inline $after "Rsubstrate *"] [lsearch -inline $after "X8 *"]
} -result {10 {Rw3 outp outp__a_250_5n0 0.5355} {Rw0 vdd vdd__m5_10_20n0 0.01815} {R18 bp0 vss sky130_fd_pr__res_generic_m4 w=1 l=10} {Rtie0 band[1] band[2] 1m} {Rfloat2 untied_substrate 0 1e15} {Rsubstrate untied_substrate 0 1m} {X8 nbias vdd vss sky130_fd_pr__res_xhigh_po_1p41 l=37.64}}

test bench-vco-wire-logged {the log gives the count and the factor} -body {
    set wire [hopcoil::netlist::wire_factor [hopcoil::stack::read] high 125]
    lsearch -inline -glob [vcobench::summary [swap_extracted $extracted [dict get $wire factor]] $wire] "scaled*"
} -result "scaled 10 wire resistors by 1.66321: met5 sheet 0.036 over 0.029 ohm/sq at res high, times rho at 125 C over rho at 27 C, 1.33981"

test bench-vco-wire-garbled {a wire resistor without a value fails} -body {
    swap_extracted [string map {"Rw3 outp outp__a_250_5n0 0.357" "Rw3 outp outp__a_250_5n0"} $extracted]
} -returnCodes error -match glob -result "*'Rw3 outp outp__a_250_5n0' is not NAME NODE NODE VALUE*"

test bench-vco-wire-scale-garbled {a scale factor that is no positive number fails} -body {
    swap_extracted $extracted -1
} -returnCodes error -match glob -result "*scale factor must be a positive number*"

test bench-vco-float-tie-garbled {a float tie that does not end on node 0 fails} -body {
    swap_extracted [string map {"Rfloat1 net_227_84_0_m5 0 1e15" "Rfloat1 net_227_84_0_m5 vss 1e15"} $extracted]
} -returnCodes error -match glob -result "*float tie 'Rfloat1 net_227_84_0_m5 vss 1e15' does not end on node 0*"

puts "DC paths"

test bench-vco-dc-gate-only {a node reached only through a gate and its float tie fails and is named} -body {
    swap_extracted [with [without $extracted {X7 X8}] {"Rfloat2 nbias 0 1e15"}]
} -returnCodes error -match glob -result "*1 nodes of hopcoil_vco have no DC path to a driven port (vdd, vdd_buf, vss, vtune, band?3?, band?2?, band?1?, band?0?) or ground*: nbias"

test bench-vco-dc-poly-body {the body of a kit poly resistor is no DC path} -body {
    swap_extracted [string map {"X16 bp0 vss vss" "X16 bp0 vss island"} $extracted]
} -returnCodes error -match glob -result "*have no DC path*: island"

test bench-vco-dc-capacitor-only {the tank pieces held only by capacitors fail, all named} -body {
    swap_extracted [with [without $extracted {X14 X15}] {"Cw11 clk__a_1_1n0 clk 1e-15"}]
} -returnCodes error -match glob -result "*2 nodes of hopcoil_vco have no DC path*: clk, clk__a_1_1n0"

test bench-vco-dc-mos-body {a node held by the body of a MOS has a DC path} -body {
    dict get [swap_extracted [string map {"X15 clk outp vss vss" "X15 clk outp vss nwell" "X14 clk outp vdd_buf vdd_buf" "X14 clk outp vdd_buf nwell"} $extracted]] nodes
} -result 26

test bench-vco-dc-unknown-device {a device that the check does not know fails} -body {
    swap_extracted [with $extracted {"X18 outp vss sky130_fd_pr__cap_var_lvt w=1 l=1"}]
} -returnCodes error -match glob -result "*knows no device sky130_fd_pr__cap_var_lvt*"

test bench-vco-dc-unknown-element {an element of an unknown kind fails} -body {
    swap_extracted [with $extracted {"D1 vss outp sky130_fd_pr__diode_pw2nd_05v5 area=1"}]
} -returnCodes error -match glob -result "*knows no element of the kind of 'D1 vss outp*"

test bench-vco-dc-nested {an own subcircuit passes DC paths between the ports it joins} -body {
    set text [string map {"X15 clk outp vss vss sky130_fd_pr__nfet_01v8" "X15 clk outp vss vss pulldown"} $extracted]
    append text ".subckt pulldown d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends pulldown\n"
    dict get [swap_extracted [without $text {X14}]] nodes
} -result 25

test bench-vco-dc-nested-stranded {an inner node of an own subcircuit without a DC path fails} -body {
    set text [string map {"X15 clk outp vss vss sky130_fd_pr__nfet_01v8" "X15 clk outp vss vss pulldown"} $extracted]
    append text ".subckt pulldown d g s b\nX1 d mid s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC1 mid g 1e-15\n.ends pulldown\n"
    swap_extracted $text
} -returnCodes error -match glob -result "*the nodes mid inside pulldown have no DC path to its ports or ground*"

test bench-vco-dc-driven-missing {a driven port that the cell lacks fails} -body {
    hopcoil::netlist::pair $extracted hopcoil_vco $w $body 0.01 $model 1.0 {vdd vbias}
} -returnCodes error -match glob -result "*hopcoil_vco has no port vbias*"

puts "devices"

test bench-vco-pair-side-hierarchical {the schematic has one device on each side} -body {
    set devices [vcobench::devices [dict get [hopcoil::netlist::pair $standin hopcoil_vco $w $body 0.01 $model 1.0 $driven] text]]
    list [llength $devices] [lmap device [vcobench::pair_side $devices p] {dict get $device gm}] \
        [lmap device [vcobench::pair_side $devices n] {dict get $device name}]
} -result [list 18 {{@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm]}} xdut.xm2]

test bench-vco-pair-side-flat {the flat form has every finger on its side, pieces folded} -body {
    set devices [vcobench::devices [dict get [hopcoil::netlist::pair [flatten $standin] hopcoil_vco $w $body 0.01 $model 1.0 $driven] text]]
    set side [vcobench::pair_side $devices p]
    list [llength $side] [lsort -unique [lmap device $side {lindex [dict get $device nets] 2}]] \
        [lindex [dict get [lindex $side 1] nodes] 0]
} -result {8 {outp tail} xdut.tail__a_5_5n3}

test bench-vco-pair-side-extracted {the extraction's pair fingers are found with pieces on drain, gate and source, either way round} -body {
    set devices [vcobench::devices [dict get [swap_extracted $extracted] text]]
    set side [vcobench::pair_side $devices p]
    list [lmap device $side {dict get $device name}] [lmap device $side {dict get $device nets}] \
        [dict get [lindex $side 1] nodes] [lmap device [vcobench::pair_side $devices n] {dict get $device name}]
} -result {{xdut.x2 xdut.x3} {{outp outn tail vss} {tail outn outp vss}} {xdut.tail__a_254_5n0 xdut.outn__a_260_5n0 xdut.outp__a_250_5n0 0} {xdut.x4 xdut.x5}}

# Widen X3 of side p and write it after X2 or before it
set unequal [string map {"ps=6.58 w=3 l=0.15\nX4" "ps=6.58 w=6 l=0.15\nX4"} $extracted]
set x2 [lsearch -inline [split $unequal \n] "X2 *"]
set x3 [lsearch -inline [split $unequal \n] "X3 *"]
set unequal_swapped [string map [list "$x2\n$x3" "$x3\n$x2"] $unequal]

foreach {name text names} [list first $unequal {xdut.x2 xdut.x3} last $unequal_swapped {xdut.x3 xdut.x2}] {
    test bench-vco-gm-sum-unequal-$name "gm sums both unequal fingers of side p, the narrower one $name" -body {
        set devices [vcobench::devices [dict get [swap_extracted $text] text]]
        set side [vcobench::pair_side $devices p]
        list [regexp -line {^X3 .* w=6 l=0.15$} $text] [lmap device $side {dict get $device name}] [vcobench::gm_sum $side]
    } -result [list 1 $names [join [lmap one $names {format {@m.%s.msky130_fd_pr__nfet_01v8[gm]} $one}] { + }]]
}

test bench-vco-gm-sum-empty {a gm sum over no device fails} -body {
    vcobench::gm_sum {}
} -returnCodes error -match glob -result "*no device to sum gm over*"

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
