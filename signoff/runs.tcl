# Readers of a sign-off run's folder

namespace eval runs {
    variable header {row where value unit netlist}
    variable tune_columns {state band vtune_v f_ghz swing_vpk idd_ma}
    variable cal_figures {code f_cal_ghz offset_pct error_pct reach_pct}
}

proc runs::fail {message} {
    return -code error -errorcode {HOPCOIL RUNS} $message
}

proc runs::slurp {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read values.csv into a list of dicts, one a line
#
# Every line must hold five fields and a finite value, so that a file cut
# short or garbled in any line fails with that line.
proc runs::values {path} {
    variable header
    set text [slurp $path "the sign-off figures"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        fail "$path line 1 is not the header '[join $header ,]': [lindex $lines 0]"
    }
    set figures {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            fail "$path line $number is not five plain fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^\w+$} $row] || $where eq "" || ![hopcoil::finite $value]} {
            fail "$path line $number has no row name, place or number: $line"
        }
        if {[dict exists $seen "$row/$where"]} {
            fail "$path line $number gives $row at $where a second time"
        }
        dict set seen "$row/$where" 1
        lappend figures [dict create row $row where $where value $value unit $unit netlist $netlist line $number]
    }
    if {[llength $figures] == 0} {
        fail "$path holds no figures"
    }
    return $figures
}

# Read one corner's tune_states.txt into a list of {band vtune f}
proc runs::tune_table {path} {
    variable tune_columns
    set text [slurp $path "the tune table"]
    set lines [split [string trimright $text \n] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $tune_columns} {
        fail "$path line 1 is not the header '$tune_columns': [lindex $lines 0]"
    }
    set states {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            fail "$path line $number does not hold six columns: $line"
        }
        lassign $fields state band vtune f
        foreach value $fields {
            if {![hopcoil::finite $value]} {
                fail "$path line $number holds '$value', not a number: $line"
            }
        }
        if {![string is integer -strict $band] || $band < 0 || $band > 15 || $f <= 0} {
            fail "$path line $number has no band code of 0 to 15 or no frequency: $line"
        }
        lappend states [list $band $vtune $f]
    }
    if {[llength $states] == 0} {
        fail "$path holds no states"
    }
    return $states
}

# Read the figures that one cal run printed
proc runs::cal_log {path} {
    variable cal_figures
    set text [slurp $path "the cal run's log"]
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $cal_figures} {
            continue
        }
        if {[dict exists $figures $name]} {
            fail "$path line $number gives $name a second time"
        }
        if {![hopcoil::finite $value]} {
            fail "$path line $number gives $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    foreach name $cal_figures {
        if {![dict exists $figures $name]} {
            fail "$path gives no $name"
        }
    }
    set code [dict get $figures code]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        fail "$path gives code $code, not a band code of 0 to 15"
    }
    return $figures
}

# Read the [[spec]] rows of a limits file in order
#
# Each row is a dict of name, figure, side (min or max), bound as written,
# unit, stretch, samples, corners (empty for every corner) and at, a dict
# of each parameter's values as written.
proc runs::spec {path} {
    set text [slurp $path "the limits file"]
    set rows {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?[\w.-]+\]\]?$} $line]} {
            set inside [expr {$line eq {[[spec]]}}]
            if {$inside} {
                lappend rows [dict create line $number unit "" stretch 0 samples 0 corners {} at {}]
            }
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key value]} {
            fail "$path line $number is not a key = value or a table header: $line"
        }
        if {!$inside} {
            continue
        }
        set row [lindex $rows end]
        switch -- $key {
            name - figure - unit {
                if {![regexp {^"([^"\\]*)"$} $value -> value]} {
                    fail "$path line $number gives $key as no plain string: $line"
                }
            }
            min - max {
                if {![hopcoil::finite $value]} {
                    fail "$path line $number gives $key as no number: $line"
                }
                if {[dict exists $row side]} {
                    fail "$path line $number gives a row a second bound: $line"
                }
                dict set row side $key
                set key bound
            }
            stretch {
                if {$value ni {true false}} {
                    fail "$path line $number gives stretch as neither true nor false: $line"
                }
                set value [expr {$value eq "true"}]
            }
            samples {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "$path line $number gives samples as no whole number: $line"
                }
            }
            corners {
                if {![regexp {^\[\s*("\w+"(\s*,\s*"\w+")*)\s*\]$} $value -> list]} {
                    fail "$path line $number gives corners as no list of names: $line"
                }
                set value [regexp -all -inline {\w+} $list]
            }
            at {
                set value [at $value "$path line $number"]
            }
        }
        dict set row $key $value
        lset rows end $row
    }
    foreach row $rows {
        foreach key {name figure side} {
            if {![dict exists $row $key]} {
                fail "$path holds a \[\[spec\]\] table on line [dict get $row line] with no $key"
            }
        }
    }
    if {[llength $rows] == 0} {
        fail "$path holds no \[\[spec\]\] rows"
    }
    return $rows
}

# Read an inline table of parameters, each one number or a list of numbers
proc runs::at {text where} {
    if {![regexp {^\{(.*)\}$} $text -> inner]} {
        fail "$where gives at as no inline table: $text"
    }
    set at {}
    while {[string trim $inner] ne ""} {
        if {![regexp {^\s*(\w+)\s*=\s*(\[[^\]]*\]|[^,\s]+)\s*(,(.*))?$} $inner -> name value -> inner]} {
            fail "$where gives at in a form that is not name = number or name = \[numbers\]: $text"
        }
        set values [regexp -all -inline {[^\[\],\s]+} $value]
        if {[llength $values] == 0} {
            fail "$where gives $name no value: $text"
        }
        foreach number $values {
            if {![hopcoil::finite $number]} {
                fail "$where gives $name the value '$number', not a number: $text"
            }
        }
        dict set at $name $values
    }
    return $at
}

# Name a run's folder as signoff names it after the place of its figure
proc runs::folder {where} {
    return [string map {" " _ = _} $where]
}
