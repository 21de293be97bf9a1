# Tests of the stack reader
source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [file join $env(PDK_ROOT) sky130A]
set tech [file join $kit libs.tech magic sky130A.tech]
set continuous [file join $kit libs.tech combined continuous]
set needed {
    libs.tech/magic/sky130A.tech
    libs.tech/combined/continuous/models_resistors.spice
    libs.tech/combined/continuous/parameters_cap_nom.spice
    libs.tech/combined/continuous/parameters_cap_high.spice
    libs.tech/combined/continuous/parameters_cap_low.spice
    libs.tech/combined/continuous/sky130.lib.spice
}
set work [scratch stack]
set stack [hopcoil::stack::read]

# Read a tech file value at each corner from the variants line above it
proc tech_values {pattern scale} {
    set values {}
    set variants *
    foreach line [split [exec grep -E -e {^\s*variants\s} -e $pattern $::tech] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "variants"} {
            set variants [lindex $words 1]
            continue
        }
        foreach {corner variant} {nom () high (hrhc) low (lrlc)} {
            if {$variants eq "*" || $variant in [split $variants ,]} {
                dict set values $corner [expr {[lindex $words end] * $scale}]
            }
        }
    }
    return $values
}

# Read the words of the one line that matches in a kit file
proc kit_words {pattern path} {
    set lines [split [exec grep -E -e $pattern $path] \n]
    if {[llength $lines] != 1} {
        error "expected one line matching '$pattern' in $path, found [llength $lines]"
    }
    return [regexp -all -inline {\S+} [lindex $lines 0]]
}

# Evaluate a MIM parameter of the form {base+corner_factor*step}
proc mim_value {name corner} {
    set path [file join $::continuous parameters_cap_$corner.spice]
    set line [exec grep -E -e "^\\.param\\s+sw_cap_mim_$name\\s*=" $path]
    regexp {\{([^+]+)\+corner_factor\*([^\}]+)\}} $line -> base step
    set factors [lsort -unique [regexp -all -inline {corner_factor=\S+} \
        [exec grep -E {^\.param\s+corner_factor=} [file join $::continuous sky130.lib.spice]]]]
    if {[llength $factors] != 1} {
        error "corner_factor differs between sections of sky130.lib.spice: $factors"
    }
    set factor [lindex [split [lindex $factors 0] =] 1]
    return [expr {$base + $factor * $step}]
}

# Copy the files the reader needs into a scratch kit root
proc kit_copy {name} {
    set kitroot [file join $::work $name]
    foreach part $::needed {
        set target [file join $kitroot sky130A $part]
        file mkdir [file dirname $target]
        file copy [file join $::kit $part] $target
    }
    return $kitroot
}

# Copy the kit and rewrite one line of one of its files
proc kit_edit {name part pattern replacement} {
    set kitroot [kit_copy $name]
    set path [file join $kitroot sky130A $part]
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

# Run the command line on a kit root given through PDK_ROOT
proc stack_cli {kitroot args} {
    set status [catch {exec env PDK_ROOT=$kitroot [file join $::root bin hopcoil] stack {*}$args 2>@1} output]
    return [list $status $output]
}

# Check that the reader and the command line both refuse a kit root
proc refuses {name kitroot pattern} {
    test $name-api "reader refuses $name" -body {
        list [catch {hopcoil::stack::read -root $kitroot} message] [lrange $::errorCode 0 1] \
            [string match $pattern $message] $message
    } -match glob -result [list 1 {HOPCOIL STACK} 1 *]
    test $name-cli "command line exits non-zero on $name" -body {
        lassign [stack_cli $kitroot] status output
        list $status [string match $pattern $output] [string match "*while executing*" $output] $output
    } -match glob -result [list 1 1 0 *]
}

puts "stack: comparing the reader with $kit"

# Compare heights and thicknesses
foreach layer {allm4 allm5} prefix {m4 m5} {
    set words [kit_words "^\\s*height\\s+$layer\\s" $tech]
    test stack-height-$prefix "$layer height from the tech file" -body {
        list [near [dict get $stack metal ${prefix}_height_um] [lindex $words 2] 1e-12] \
            [near [dict get $stack metal ${prefix}_thickness_um] [lindex $words 3] 1e-12]
    } -result {ok ok}
}

# Compare sheet resistance at the three corners
set sheets [dict create \
    m5_sheet_ohm [tech_values {^\s*resist\s+\(allm5\)/metal5\s} 1e-3] \
    m4_sheet_ohm [tech_values {^\s*resist\s+\(allm4\)/metal4\s} 1e-3]]
dict for {name values} $sheets {
    foreach corner {nom high low} {
        test stack-$name-$corner "$name at the $corner corner" -body {
            near [dict get $stack res $corner $name] [dict get $values $corner] 1e-12
        } -result ok
    }
}

# Compare area, overlap and fringe capacitance at the three corners
set caps [dict create \
    m5_sub_f_per_um2 [tech_values {^\s*defaultareacap\s+allm5\s+metal5\s} 1e-18] \
    m5_m4_f_per_um2 [tech_values {^\s*defaultoverlap\s+allm5\s+metal5\s+allm4\s+metal4\s} 1e-18] \
    m5_fringe_f_per_um [tech_values {^\s*defaultperimeter\s+allm5\s+metal5\s} 1e-18]]
dict for {name values} $caps {
    foreach corner {nom high low} {
        test stack-$name-$corner "$name at the $corner corner" -body {
            near [dict get $stack cap $corner $name] [dict get $values $corner] 1e-12
        } -result ok
    }
}

# Check that the high corner lies above nominal and nominal above low
test stack-corner-order "corners are ordered high > nom > low" -body {
    set wrong {}
    foreach {part name} {res m5_sheet_ohm res m4_sheet_ohm cap m5_sub_f_per_um2 cap m5_m4_f_per_um2
            cap m5_fringe_f_per_um mim ca_f_per_um2 mim dw_um} {
        set high [dict get $stack $part high $name]
        set nom [dict get $stack $part nom $name]
        set low [dict get $stack $part low $name]
        if {!($high > $nom && $nom > $low)} {
            lappend wrong "$name high $high nom $nom low $low"
        }
    }
    set wrong
} -result {}

# Compare the met5 temperature coefficients
set resistors [file join $continuous models_resistors.spice]
foreach name {tc1 tc2} {
    set words [kit_words "^\\.param\\s+${name}sky130_fd_pr__res_generic_m5\\s*=" $resistors]
    test stack-$name "$name of res_generic_m5" -body {
        near [dict get $stack tc $name] [lindex $words end] 1e-12
    } -result ok
}
test stack-tref "tref of res_generic_m5" -body {
    regexp {tref\s*=\s*(\S+)} [exec grep -E {^\.model\s+sky130_fd_pr__res_generic_m5\s} $resistors] -> tref
    near [dict get $stack tc tref] $tref 1e-12
} -result ok

# Compare MIM area capacitance and edge growth at the three corners
foreach corner {nom high low} {
    test stack-mim-ca-$corner "MIM ca at the $corner corner" -body {
        near [dict get $stack mim $corner ca_f_per_um2] [mim_value ca $corner] 1e-12
    } -result ok
    test stack-mim-dw-$corner "MIM dw at the $corner corner" -body {
        near [dict get $stack mim $corner dw_um] [expr {[mim_value dw $corner] * 1e6}] 1e-12
    } -result ok
}

# Compare met5 width and spacing, given in nanometres in the drc section
test stack-m5-width "met5 width rule" -body {
    set words [kit_words {^\s*width\s.*\(met5\.1\)} $tech]
    near [dict get $stack rules m5_width_um] [expr {[lindex $words 2] / 1000.0}] 1e-12
} -result ok
test stack-m5-space "met5 spacing rule" -body {
    set words [kit_words {^\s*spacing\s.*\(met5\.2\)} $tech]
    near [dict get $stack rules m5_space_um] [expr {[lindex $words 3] / 1000.0}] 1e-12
} -result ok

# Print the same values through the command line
test stack-cli-prints "command line prints the stack" -body {
    lassign [hopcoil_run stack] status output
    set wrong {}
    foreach corner {nom high low} {
        set want [dict get $stack res $corner m5_sheet_ohm]
        if {![regexp -line "^m5_sheet_ohm_$corner = (\\S+)$" $output -> got] || [near $got $want 1e-12] ne "ok"} {
            lappend wrong m5_sheet_ohm_$corner
        }
    }
    list $status $wrong
} -result {0 {}}

puts "stack: refusing broken kits under $work"

# Refuse a kit without a reader
test stack-unknown-kit-api "reader refuses a made-up kit" -body {
    list [catch {hopcoil::stack::read -kit nokit} message] $message
} -match glob -result [list 1 "*kit 'nokit'*[file join $env(PDK_ROOT) nokit]*"]
test stack-unknown-kit-cli "command line exits non-zero on a made-up kit" -body {
    lassign [hopcoil_run stack -kit nokit] status output
    list [expr {$status != 0}] [string match "*kit 'nokit'*" $output]
} -result {1 1}

# Refuse a root without the kit and a shell without PDK_ROOT
file mkdir [file join $work empty]
refuses stack-root-without-kit [file join $work empty] "*kit 'sky130A' not found in [file join $work empty sky130A]*"
test stack-no-pdk-root-cli "command line exits non-zero without PDK_ROOT" -body {
    list [catch {exec env -u PDK_ROOT [file join $root bin hopcoil] stack 2>@1} output] $output
} -match glob -result {1 *PDK_ROOT is not set*}

# Read an untouched copy as a control
test stack-copy-reads "an untouched copy reads like the kit" -body {
    set copy [hopcoil::stack::read -root [kit_copy untouched]]
    set wrong {}
    foreach part {metal res cap rules tc mim} {
        if {[dict get $copy $part] ne [dict get $stack $part]} {
            lappend wrong $part
        }
    }
    set wrong
} -result {}

# Refuse a kit with one needed file missing
foreach part $needed {
    set name [file tail $part]
    set kitroot [kit_copy missing-$name]
    file delete [file join $kitroot sky130A $part]
    refuses stack-missing-$name $kitroot "*cannot read [file join $kitroot sky130A $part]*"
}

# Refuse garbled values
refuses stack-garbled-m5-resist \
    [kit_edit garbled-resist libs.tech/magic/sky130A.tech {^([ \t]*resist[ \t]+\(allm5\)/metal5[ \t]+)29[ \t]*$} {\1twenty-nine}] \
    "*garbled value 'twenty-nine'*resist (allm5)/metal5*"
refuses stack-garbled-m5-areacap \
    [kit_edit garbled-areacap libs.tech/magic/sky130A.tech {^([ \t]*defaultareacap[ \t]+allm5[ \t]+metal5[ \t]+)6\.32[ \t]*$} {\16..32}] \
    "*garbled value '6..32'*defaultareacap*"
refuses stack-garbled-m5-areacap-words \
    [kit_edit extra-areacap libs.tech/magic/sky130A.tech {^([ \t]*defaultareacap[ \t]+allm5[ \t]+metal5[ \t]+)6\.32[ \t]*$} {\16.32 aF}] \
    "*garbled defaultareacap line*"
refuses stack-garbled-tc1 \
    [kit_edit garbled-tc1 libs.tech/combined/continuous/models_resistors.spice \
        {^(\.param[ \t]+tc1sky130_fd_pr__res_generic_m5[ \t]*=[ \t]*)\S+} {\13.5e-3x}] \
    "*garbled value '3.5e-3x'*"

# Refuse missing sections and lines
refuses stack-no-extract-style \
    [kit_edit no-style libs.tech/magic/sky130A.tech {^[ \t]*style[ \t]+ngspice[ \t].*$} {}] \
    "*no 'style ngspice' extraction section*"
refuses stack-no-m5-height \
    [kit_edit no-height libs.tech/magic/sky130A.tech {^[ \t]*height[ \t]+allm5[ \t].*$} {}] \
    "*no 'height allm5' line*"
refuses stack-no-high-m5-resist \
    [kit_edit no-high-resist libs.tech/magic/sky130A.tech {^[ \t]*resist[ \t]+\(allm5\)/metal5[ \t]+36[ \t]*$} {}] \
    "*no m5_sheet_ohm at the high corner*"
refuses stack-no-m5-width-rule \
    [kit_edit no-width-rule libs.tech/magic/sky130A.tech {^.*\(met5\.1\).*$} {}] \
    "*no m5_width_um rule*"
refuses stack-no-tc1 \
    [kit_edit no-tc1 libs.tech/combined/continuous/models_resistors.spice \
        {^\.param[ \t]+tc1sky130_fd_pr__res_generic_m5[ \t]*=.*$} {}] \
    "*no tc1 for sky130_fd_pr__res_generic_m5*"
refuses stack-no-mim-dw \
    [kit_edit no-mim-dw libs.tech/combined/continuous/parameters_cap_low.spice {^\.param[ \t]+sw_cap_mim_dw[ \t].*$} {}] \
    "*no sw_cap_mim_dw in*parameters_cap_low.spice*"
refuses stack-garbled-m5-width-rule \
    [kit_edit garbled-width-rule libs.tech/magic/sky130A.tech {^([ \t]*width[ \t]+allm5,m5fill[ \t]+)1600} {\11.6k}] \
    "*garbled value '1.6k'*met5.1*"
refuses stack-corner-factor-differs \
    [kit_edit corner-factor libs.tech/combined/continuous/sky130.lib.spice {^\.param corner_factor=1(\s*)$} {.param corner_factor=2\1}] \
    "*corner_factor differs*"

puts "stack: named stack file of the paper's process"

set paper_stack [file join $root tests cases paper.stack]
set paper [hopcoil::stack::load $paper_stack]

# Work out the paper's values by hand
#
# Cox   = 3.9 x 8.854187817e-12 / 5e-6 = 6.90627e-6 F/m2 = 6.90627e-18 F/um2
# Cs    = 3.9 x 8.854187817e-12 / 1e-6 = 3.45313e-17 F/um2
# Gsub  = 1 / (10e4 ohm um x 100 um) = 1e-7 S/um2
# Csub  = 11.9 x 8.854187817e-18 F/um / 100 um = 1.05365e-18 F/um2
# sheet = 2.65e-8 / 2e-6 = 0.01325 ohm per square
test stack-file-hand "the paper's stack file against hand values" -body {
    set process [dict get $paper process]
    list [near [dict get $process cox_f_per_um2] 6.90627e-18 1e-5] [near [dict get $process cs_f_per_um2] 3.45313e-17 1e-5] \
        [near [dict get $process gsub_s_per_um2] 1e-7 1e-9] [near [dict get $process csub_f_per_um2] 1.05365e-18 1e-5] \
        [near [dict get $process sheet_ohm] 0.01325 1e-9] [dict get $process t_um] \
        [dict get $paper rules width_um] [dict get $paper rules space_um]
} -result {ok ok ok ok ok 2.0 1.0 1.0}
test stack-file-no-temperature-shift "the file's temperature is its reference" -body {
    set process [dict get $paper process]
    list [expr {[dict get $process temp] == [dict get $process tref]}] [dict get $process tc1] [dict get $process tc2]
} -result {1 0.0 0.0}

# Write a copy of the paper's stack file with one line changed
proc stack_case {name pattern replacement} {
    set channel [open $::paper_stack r]
    set text [read $channel]
    close $channel
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "pattern '$pattern' does not match exactly once in $::paper_stack"
    }
    set path [file join $::work $name.stack]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set broken_stacks [dict create \
    missing [list [stack_case missing {^rho_ohm_m\s.*$} {}] "*has no rho_ohm_m*"] \
    garbled [list [stack_case garbled {^t_um\s.*$} {t_um 2.0x}] "*garbled value '2.0x'*"] \
    words [list [stack_case words {^tox_um\s.*$} {tox_um 5.0 um}] "*garbled line*not a key and a value*"] \
    unknown [list [stack_case unknown {^depth_um\s.*$} "depth_um 100\nfringe 0.1"] "*unknown key 'fringe'*"] \
    twice [list [stack_case twice {^depth_um\s.*$} "depth_um 100\ndepth_um 50"] "*key 'depth_um' is given twice*"] \
    negative [list [stack_case negative {^tox12_um\s.*$} {tox12_um -1}] "*tox12_um*must be positive*"] \
    absent [list [file join $work absent.stack] "*cannot read*absent.stack*"]]
dict for {name case} $broken_stacks {
    lassign $case path pattern
    test stack-file-$name "a stack file that is $name fails" -body {
        list [catch {hopcoil::stack::load $path} message] [lrange $::errorCode 0 1] $message
    } -match glob -result [list 1 {HOPCOIL STACK} $pattern]
}

# Run both searches on a stack file with a missing value
foreach method {genetic grid} {
    test stack-file-missing-cli-$method "spiral -method $method exits non-zero on a stack file with a missing value" -body {
        set out [file join $work missing_$method.tcl]
        lassign [hopcoil_run spiral -method $method -stack [lindex [dict get $broken_stacks missing] 0] \
            -inductance 8e-9 -max-side 400 -out $out] status output
        list $status [string match "*has no rho_ohm_m*" $output] [file exists $out]
    } -result {1 1 0}
}
test stack-file-missing-cli-paper "paper exits non-zero on a stack file with a missing value" -body {
    lassign [hopcoil_run paper -stack [lindex [dict get $broken_stacks missing] 0]] status output
    list $status [string match "*has no rho_ohm_m*" $output]
} -result {1 1}

cleanupTests
