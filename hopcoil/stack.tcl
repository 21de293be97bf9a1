# Process stack reader

namespace eval hopcoil::stack {
    namespace export read corner
    variable kits {sky130A}
    # Map the corners to one variant of the extraction style each
    variable corners {nom {} high hrhc low lrlc}
    # Take Magic's fringe shielding multiplier per aF/um^2 of area capacitance
    variable shield_scale 0.02
}

# Fail with a message that the command line prints as it is
proc hopcoil::stack::fail {message} {
    return -code error -errorcode {HOPCOIL STACK} $message
}

proc hopcoil::stack::slurp {path} {
    return [hopcoil::slurp $path STACK stack]
}

# Turn a word into a number or fail naming the line
proc hopcoil::stack::number {word path line} {
    if {![hopcoil::finite $word]} {
        fail "stack: garbled value '$word' in $path: $line"
    }
    return [expr {double($word)}]
}

# Check that a kit has a reader and a folder under the root, and return the folder
proc hopcoil::stack::check_kit {kit {root ""}} {
    variable kits
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "stack: PDK_ROOT is not set"
        }
        set root $::env(PDK_ROOT)
    }
    set folder [file join $root $kit]
    if {$kit ni $kits} {
        fail "stack: kit '$kit' has no stack reader (searched $folder; readers exist for: [join $kits {, }])"
    }
    if {![file isdirectory $folder]} {
        fail "stack: kit '$kit' not found in $folder"
    }
    return $folder
}

# Read a kit's stack at nominal, high and low corners
proc hopcoil::stack::read {args} {
    set options [dict merge [dict create -kit [hopcoil::kit] -root ""] $args]
    set kit [dict get $options -kit]
    set folder [check_kit $kit [dict get $options -root]]
    set root [file dirname $folder]

    set tech [file join $folder libs.tech magic $kit.tech]
    set combined [file join $folder libs.tech combined continuous]
    set stack [dict create kit $kit root $root tech $tech]

    dict set stack metal [magic_heights $tech]
    dict set stack res [magic_resist $tech]
    dict set stack cap [magic_caps $tech]
    dict set stack rules [magic_rules $tech]
    dict set stack tc [model_tc [file join $combined models_resistors.spice] sky130_fd_pr__res_generic_m5]
    set factor [corner_factor [file join $combined sky130.lib.spice]]
    foreach level {nom high low} {
        dict set stack mim $level [mim_params [file join $combined parameters_cap_$level.spice] $factor]
    }
    return $stack
}

# Collect the lines of the ngspice extraction style with their variants
proc hopcoil::stack::extract_lines {tech} {
    set lines {}
    set inside 0
    set variants *
    foreach line [split [slurp $tech] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        set key [lindex $words 0]
        if {!$inside} {
            if {$key eq "style" && [lindex $words 1] eq "ngspice"} {
                set inside 1
            }
            continue
        }
        if {$key in {style end}} {
            break
        }
        if {$key eq "variants"} {
            set variants [lindex $words 1]
            continue
        }
        lappend lines $variants $words $line
    }
    if {!$inside} {
        fail "stack: no 'style ngspice' extraction section in $tech"
    }
    return $lines
}

# Test whether a variant list such as (hrhc),(hrlc) holds a name
proc hopcoil::stack::holds {variants name} {
    if {$variants eq "*"} {
        return 1
    }
    return [expr {"($name)" in [split $variants ,]}]
}

proc hopcoil::stack::magic_heights {tech} {
    set found {}
    foreach {variants words line} [extract_lines $tech] {
        if {[lindex $words 0] ne "height"} {
            continue
        }
        set layer [lindex $words 1]
        if {$layer in {allm4 allm5}} {
            if {[llength $words] != 4} {
                fail "stack: garbled height line in $tech: $line"
            }
            dict set found $layer height_um [number [lindex $words 2] $tech $line]
            dict set found $layer thickness_um [number [lindex $words 3] $tech $line]
        }
    }
    foreach layer {allm4 allm5} {
        if {![dict exists $found $layer]} {
            fail "stack: no 'height $layer' line in $tech"
        }
    }
    return [dict create \
        m4_height_um [dict get $found allm4 height_um] \
        m4_thickness_um [dict get $found allm4 thickness_um] \
        m5_height_um [dict get $found allm5 height_um] \
        m5_thickness_um [dict get $found allm5 thickness_um]]
}

# Met5 width and spacing rules in um
proc hopcoil::stack::magic_rules {tech} {
    set rules {}
    set inside 0
    foreach line [split [slurp $tech] \n] {
        set words [regexp -all -inline {\S+} $line]
        # Find the top-level drc section, not the cif styles of that name
        if {[string trimright $line] eq "drc"} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string trimright $line] eq "end"} {
            break
        }
        if {[llength $words] < 3} {
            continue
        }
        # Read distances as nanometres, scalefactor 10 on the 10 nm lambda
        if {[string match *(met5.1)* $line] && [lindex $words 0] eq "width"} {
            dict set rules m5_width_um [expr {[number [lindex $words 2] $tech $line] / 1000.0}]
        } elseif {[string match *(met5.2)* $line] && [lindex $words 0] eq "spacing"} {
            dict set rules m5_space_um [expr {[number [lindex $words 3] $tech $line] / 1000.0}]
        }
    }
    foreach name {m5_width_um m5_space_um} {
        if {![dict exists $rules $name]} {
            fail "stack: no $name rule (met5.1, met5.2) in the drc section of $tech"
        }
    }
    return $rules
}

# Store a value at every corner whose variant the line holds
proc hopcoil::stack::spread {resultVar variants name value} {
    variable corners
    upvar $resultVar result
    dict for {level variant} $corners {
        if {[holds $variants $variant]} {
            dict set result $level $name $value
        }
    }
}

# Fail unless every corner has every value
proc hopcoil::stack::complete {result names tech} {
    variable corners
    dict for {level variant} $corners {
        foreach name $names {
            if {![dict exists $result $level $name]} {
                fail "stack: no $name at the $level corner in $tech"
            }
        }
    }
    return $result
}

# Sheet resistance of met4 and met5 in ohm per square
proc hopcoil::stack::magic_resist {tech} {
    set result {}
    foreach {variants words line} [extract_lines $tech] {
        if {[lindex $words 0] ne "resist"} {
            continue
        }
        set layer [lindex $words 1]
        if {$layer ni {(allm4)/metal4 (allm5)/metal5}} {
            continue
        }
        set value [number [lindex $words 2] $tech $line]
        set name [expr {$layer eq "(allm5)/metal5" ? "m5_sheet_ohm" : "m4_sheet_ohm"}]
        spread result $variants $name [expr {$value / 1000.0}]
    }
    return [complete $result {m4_sheet_ohm m5_sheet_ohm} $tech]
}

# Capacitance of met5 to substrate and to met4 and its fringe shielding
#
# Area values are in F/um^2 and the fringe in F/um. Magic takes the
# shielding multiplier as 0.02 times the area capacitance in aF/um^2 in
# its own source, not from the tech file, so it is derived here.
proc hopcoil::stack::magic_caps {tech} {
    variable shield_scale
    set result {}
    set halo ""
    set units ""
    foreach {variants words line} [extract_lines $tech] {
        set key [lindex $words 0]
        set name ""
        if {$key eq "defaultareacap" && [lrange $words 1 2] eq {allm5 metal5}} {
            if {[llength $words] != 4} {
                fail "stack: garbled defaultareacap line in $tech: $line"
            }
            set name m5_sub_f_per_um2
            set word [lindex $words 3]
        } elseif {$key eq "defaultoverlap" && [lrange $words 1 4] eq {allm5 metal5 allm4 metal4}} {
            if {[llength $words] != 6} {
                fail "stack: garbled defaultoverlap line in $tech: $line"
            }
            set name m5_m4_f_per_um2
            set word [lindex $words 5]
        } elseif {$key eq "defaultperimeter" && [lrange $words 1 2] eq {allm5 metal5}} {
            if {[llength $words] != 4} {
                fail "stack: garbled defaultperimeter line in $tech: $line"
            }
            set name m5_fringe_f_per_um
            set word [lindex $words 3]
        } elseif {$key eq "sidehalo"} {
            if {[llength $words] != 2} {
                fail "stack: garbled sidehalo line in $tech: $line"
            }
            set halo [number [lindex $words 1] $tech $line]
            if {$halo <= 0} {
                fail "stack: sidehalo must be positive in $tech: $line"
            }
            spread result $variants side_halo_um $halo
            continue
        } elseif {$key eq "units"} {
            set units [lindex $words 1]
            continue
        }
        if {$name eq ""} {
            continue
        }
        spread result $variants $name [expr {[number $word $tech $line] * 1e-18}]
    }
    if {$halo eq ""} {
        fail "stack: no sidehalo line in the ngspice extraction style of $tech"
    }
    if {$units ne "microns"} {
        fail "stack: the ngspice extraction style of $tech is not in 'units microns', so its sidehalo has no known unit"
    }

    # Derive the shielding multiplier at every corner
    dict for {level values} $result {
        if {[dict exists $values m5_sub_f_per_um2]} {
            dict set result $level m5_shield_per_um [expr {$shield_scale * [dict get $values m5_sub_f_per_um2] * 1e18}]
        }
    }
    return [complete $result {m5_sub_f_per_um2 m5_m4_f_per_um2 m5_fringe_f_per_um m5_shield_per_um side_halo_um} $tech]
}

# Read the corner factor that every corner section of the library sets
proc hopcoil::stack::corner_factor {path} {
    set values {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\.param\s+corner_factor\s*=\s*(\S+)} $line -> value]} {
            lappend values [number $value $path $line]
        }
    }
    if {[llength $values] == 0} {
        fail "stack: no corner_factor in $path"
    }
    if {[llength [lsort -unique -real $values]] != 1} {
        fail "stack: corner_factor differs between the sections of $path: [lsort -unique -real $values]"
    }
    return [lindex $values 0]
}

# Evaluate a kit parameter of the form {a+corner_factor*b}
proc hopcoil::stack::kit_value {text factor path line} {
    set text [string map {" " "" "\{" "" "\}" ""} $text]
    if {[regexp {^([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)$} $text -> base step]} {
        return [expr {[number $base $path $line] + $factor * [number $step $path $line]}]
    }
    return [number $text $path $line]
}

proc hopcoil::stack::model_tc {path model} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {[regexp "^\\.param\\s+(tc\[12\])$model\\s*=\\s*(\\S+)" $line -> name value]} {
            dict set result $name [number $value $path $line]
        } elseif {[regexp "^\\.model\\s+$model\\s" $line]} {
            if {![regexp {tref\s*=\s*(\S+)} $line -> tref]} {
                fail "stack: no tref on the model of $model in $path: $line"
            }
            dict set result tref [number $tref $path $line]
        }
    }
    foreach name {tc1 tc2 tref} {
        if {![dict exists $result $name]} {
            fail "stack: no $name for $model in $path"
        }
    }
    return $result
}

# Read the MIM area capacitance and edge growth of one corner file
proc hopcoil::stack::mim_params {path factor} {
    set result {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\.param\s+sw_cap_mim_(ca|dw)\s*=\s*(\{[^\}]*\})} $line -> name value]} {
            dict set result $name [kit_value $value $factor $path $line]
        }
    }
    foreach name {ca dw} {
        if {![dict exists $result $name]} {
            fail "stack: no sw_cap_mim_$name in $path"
        }
    }
    return [dict create ca_f_per_um2 [dict get $result ca] dw_um [expr {[dict get $result dw] * 1e6}]]
}

# Flatten the stack to the values the model takes at one corner
proc hopcoil::stack::corner {stack args} {
    set options [dict merge [dict create -res nom -cap nom -temp 27 -gsub "" -csub ""] $args]
    set res [dict get $options -res]
    set cap [dict get $options -cap]
    foreach {name level} [list res $res cap $cap] {
        if {$level ni {nom high low}} {
            fail "stack: $name corner '$level' is not nom, high or low"
        }
    }
    set metal [dict get $stack metal]
    set t_um [dict get $metal m5_thickness_um]
    set sheet [dict get $stack res $res m5_sheet_ohm]
    set substrate [substrate $stack]
    set gsub [dict get $options -gsub]
    set csub [dict get $options -csub]
    if {$gsub eq ""} { set gsub [dict get $substrate gsub_s_per_um2] }
    if {$csub eq ""} { set csub [dict get $substrate csub_f_per_um2] }
    return [dict create \
        label "res=$res cap=$cap temp=[dict get $options -temp]" \
        t_um $t_um \
        rho_ohm_m [expr {$sheet * $t_um * 1e-6}] \
        sheet_ohm $sheet \
        tc1 [dict get $stack tc tc1] \
        tc2 [dict get $stack tc tc2] \
        tref [dict get $stack tc tref] \
        temp [dict get $options -temp] \
        cox_f_per_um2 [dict get $stack cap $cap m5_sub_f_per_um2] \
        cs_f_per_um2 [dict get $stack cap $cap m5_m4_f_per_um2] \
        fringe_f_per_um [dict get $stack cap $cap m5_fringe_f_per_um] \
        shield_per_um [dict get $stack cap $cap m5_shield_per_um] \
        halo_um [dict get $stack cap $cap side_halo_um] \
        gsub_s_per_um2 $gsub \
        csub_f_per_um2 $csub]
}

# Substrate conductance and capacitance per area under the spiral
proc hopcoil::stack::substrate {stack} {
    # Take 10 ohm cm over an effective depth of 100 um, as the user guide derives
    return [substrate_slab 10.0 100.0]
}

# Conductance and capacitance per area of a uniform substrate slab
proc hopcoil::stack::substrate_slab {rho_ohm_cm depth_um} {
    set rho_ohm_um [expr {$rho_ohm_cm * 1e4}]
    set eps_si [expr {11.9 * 8.854187817e-12 * 1e-6}]
    return [dict create \
        gsub_s_per_um2 [expr {1.0 / ($rho_ohm_um * $depth_um)}] \
        csub_f_per_um2 [expr {$eps_si / $depth_um}]]
}

# Read a named stack file of key and value lines
#
# A stack file describes a process that is not a kit on this machine,
# such as the one of the reference paper. Every key is required, and
# an unknown, repeated, missing or garbled one fails naming the file.
proc hopcoil::stack::load {path} {
    set keys {name t_um rho_ohm_m temp eps_ox tox_um tox12_um rho_sub_ohm_cm depth_um min_width_um min_space_um}
    set values {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "stack: garbled line $number of $path, not a key and a value: $line"
        }
        lassign $words key value
        if {$key ni $keys} {
            fail "stack: unknown key '$key' on line $number of $path (known: [join $keys {, }])"
        }
        if {[dict exists $values $key]} {
            fail "stack: key '$key' is given twice in $path"
        }
        if {$key ne "name"} {
            set value [number $value $path $line]
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "stack: $path has no $key"
        }
    }
    dict with values {}
    foreach key {t_um rho_ohm_m eps_ox tox_um tox12_um rho_sub_ohm_cm depth_um} {
        if {[dict get $values $key] <= 0} {
            fail "stack: $key in $path must be positive, not [dict get $values $key]"
        }
    }

    # Turn oxide thicknesses into capacitance per area in F/um^2
    set eps0 8.854187817e-12
    set substrate [substrate_slab $rho_sub_ohm_cm $depth_um]
    set process [dict create \
        label "$name from [file tail $path]" \
        t_um $t_um \
        rho_ohm_m $rho_ohm_m \
        sheet_ohm [expr {$rho_ohm_m / ($t_um * 1e-6)}] \
        tc1 0.0 tc2 0.0 tref $temp temp $temp \
        cox_f_per_um2 [expr {$eps_ox * $eps0 / ($tox_um * 1e-6) * 1e-12}] \
        cs_f_per_um2 [expr {$eps_ox * $eps0 / ($tox12_um * 1e-6) * 1e-12}] \
        gsub_s_per_um2 [dict get $substrate gsub_s_per_um2] \
        csub_f_per_um2 [dict get $substrate csub_f_per_um2]]
    return [dict create name $name process $process \
        rules [dict create width_um $min_width_um space_um $min_space_um]]
}
