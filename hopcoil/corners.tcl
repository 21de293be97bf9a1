# Corner reader and model headers

namespace eval hopcoil::corners {
    variable keys {name process vdd temp res cap}
    variable processes {tt ss ff sf fs}
    # Spell the passive corners as the kit's parameter files do
    variable levels {typ nom nom nom high high low low}
}

proc hopcoil::corners::fail {message} {
    return -code error -errorcode {HOPCOIL CORNERS} $message
}

# Read one value of a corner table or fail naming the line
proc hopcoil::corners::value {key text where} {
    variable processes
    variable levels
    if {$key in {vdd temp}} {
        if {![regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]} {
            fail "corners: $key is not a number in $where"
        }
        return $text
    }
    if {![regexp {^"([^"\\]*)"$} $text -> word]} {
        fail "corners: $key is not a plain quoted string in $where"
    }
    switch -- $key {
        name {
            if {![regexp {^\w[\w.+-]*$} $word]} {
                fail "corners: name '$word' is not a word of letters, digits and _ . + - in $where"
            }
        }
        process {
            if {$word ni $processes} {
                fail "corners: process '$word' is not one of [join $processes {, }] in $where"
            }
        }
        res - cap {
            if {![dict exists $levels $word]} {
                fail "corners: $key '$word' is not one of typ, nom, high, low in $where"
            }
            set word [dict get $levels $word]
        }
    }
    return $word
}

# Check that a table has every key it needs
proc hopcoil::corners::close_table {table path} {
    if {[dict size $table] == 0} {
        return {}
    }
    set line [dict get $table line]
    foreach key {name process vdd temp} {
        if {![dict exists $table $key]} {
            fail "corners: the \[\[corner\]\] table on line $line of $path has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $table $key]} {
            dict set table $key nom
        }
    }
    # Refuse a lone passive corner, because the kit moves res and cap together
    if {([dict get $table res] eq "nom") != ([dict get $table cap] eq "nom")} {
        fail "corners: corner [dict get $table name] on line $line of $path gives res and cap at different levels of nom; give both as high or low, or neither"
    }
    return [dict remove $table line]
}

# Read the [[corner]] tables of a limits file in order
proc hopcoil::corners::read {path} {
    variable keys
    set text [hopcoil::slurp $path CORNERS corners]
    set corners {}
    set names {}
    set table {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path line $number: $line"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }

        # Close the open table at every table header
        if {[regexp {^\[\[?([A-Za-z_][\w.-]*)\]\]?(\s+#.*)?$} $trimmed -> header]} {
            if {$inside} {
                lappend corners [close_table $table $path]
            }
            if {![regexp {^(\[\[[^\[\]]+\]\]|\[[^\[\]]+\])} $trimmed]} {
                fail "corners: garbled table header in $where"
            }
            set inside [expr {$trimmed eq "\[\[corner\]\]" || [regexp {^\[\[corner\]\]\s+#} $trimmed]}]
            set table [expr {$inside ? [dict create line $number] : {}}]
            continue
        }

        # Accept a key and a value on every other line
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(\S.*)$} $trimmed -> key rest]} {
            fail "corners: garbled line, not a key = value or a table header, in $where"
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^("[^"\\]*"|[^\s#"]+)\s*(#.*)?$} $rest -> word]} {
            fail "corners: garbled value of $key in $where"
        }
        if {$key ni $keys} {
            fail "corners: unknown key '$key' in a \[\[corner\]\] table (known: [join $keys {, }]) in $where"
        }
        if {[dict exists $table $key]} {
            fail "corners: key '$key' is given twice in one \[\[corner\]\] table in $where"
        }
        set word [value $key $word $where]
        if {$key eq "name"} {
            if {$word in $names} {
                fail "corners: corner '$word' is named twice in $where"
            }
            lappend names $word
        }
        dict set table $key $word
    }
    if {$inside} {
        lappend corners [close_table $table $path]
    }
    if {[llength $corners] == 0} {
        fail "corners: no \[\[corner\]\] table in $path"
    }

    # Return every corner with its keys in one order
    return [lmap corner $corners {
        set ordered {}
        foreach key $keys {
            dict set ordered $key [dict get $corner $key]
        }
        set ordered
    }]
}

# Read the corners of a limits file and those that a configuration adds
#
# The project's configuration may add corners to the specification's,
# never drop or change one, so a name given twice fails. A configuration
# without a [[corner]] table adds nothing.
proc hopcoil::corners::read_with {limits config} {
    set corners [read $limits]
    set text [hopcoil::slurp $config CORNERS corners]
    if {![regexp -line {^\s*\[\[corner\]\]} $text]} {
        return $corners
    }
    set names [lmap corner $corners {dict get $corner name}]
    foreach corner [read $config] {
        if {[dict get $corner name] in $names} {
            fail "corners: $config adds corner [dict get $corner name], which $limits already names"
        }
        lappend names [dict get $corner name]
        lappend corners $corner
    }
    return $corners
}

# Find one corner by name in a list that read returned
proc hopcoil::corners::find {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "corners: no corner named '$name' (known: [join [lmap corner $corners {dict get $corner name}] {, }])"
}

# Check that a value is a corner dict with every key
proc hopcoil::corners::check {corner} {
    variable keys
    if {[catch {dict size $corner}] || [llength $corner] == 0} {
        fail "corners: '$corner' is not a corner dict of [join $keys {, }]"
    }
    foreach key $keys {
        if {![dict exists $corner $key]} {
            fail "corners: corner '$corner' has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![hopcoil::finite [dict get $corner $key]]} {
            fail "corners: $key '[dict get $corner $key]' of corner [dict get $corner name] is not a number"
        }
    }
    if {[dict get $corner res] ni {nom high low} || [dict get $corner cap] ni {nom high low}} {
        fail "corners: res and cap of corner [dict get $corner name] must be nom, high or low"
    }
    return $corner
}

# Collect the cards of one section of the kit's library, with whole paths
proc hopcoil::corners::section {path name} {
    set text [hopcoil::slurp $path CORNERS corners]
    set cards {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- [lindex $words 0] {
            .endl {
                break
            }
            .lib {
                lappend cards {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                set file [file join [file dirname $path] [lindex $words 1]]
                if {![file readable $file]} {
                    fail "corners: section $name of $path includes $file, which cannot be read"
                }
                lappend cards ".include $file"
            }
            default {
                if {[string index $line 0] eq "."} {
                    lappend cards [string trimright $line]
                }
            }
        }
    }
    if {!$found} {
        fail "corners: no section '.lib $name' in $path"
    }
    return $cards
}

# Build the model lines, temperature and vdd of one corner
proc hopcoil::corners::header {corner args} {
    set options [dict merge [dict create -root "" -kit ""] $args]
    set root [dict get $options -root]
    set kit [dict get $options -kit]
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "corners: PDK_ROOT is not set"
        }
        set root $::env(PDK_ROOT)
    }
    if {$kit eq ""} {
        set kit [hopcoil::kit]
    }
    check $corner
    set folder [file join $root $kit libs.tech combined]
    if {![file isdirectory $folder]} {
        fail "corners: kit '$kit' has no model folder $folder"
    }
    set library [file join $folder sky130.lib.spice]
    if {![file readable $library]} {
        fail "corners: kit '$kit' has no model library $library"
    }
    set cards [section $library [dict get $corner process]]

    # Swap in the passive corner, which the kit pairs with typical devices only
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "nom"} {
        set text [join $cards \n]
        if {[string first res_nom $text] < 0} {
            fail "corners: section [dict get $corner process] of $library names no passive corner to replace"
        }
        set cards [split [string map [list \
            res_typical__cap_typical res_${res}__cap_$cap \
            res_nom res_$res cap_nom cap_$cap] $text] \n]
        foreach card $cards {
            if {[regexp {^\.include (.*)$} $card -> file] && ![file readable $file]} {
                fail "corners: kit '$kit' has no file $file for res $res and cap $cap"
            }
        }
    }
    lappend cards ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return "[join $cards \n]\n"
}
