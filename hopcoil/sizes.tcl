# Size file reader and writer

namespace eval hopcoil::sizes {
    namespace export read write
    # End every size file with this line, so that a cut file fails
    variable marker "# end of sizes"
}

proc hopcoil::sizes::fail {message} {
    return -code error -errorcode {HOPCOIL SIZES} $message
}

# Write a size file of array settings, one value a line
#
# The file is written to a temporary name beside it and renamed when
# whole, so that a failed write leaves the old file as it was.
proc hopcoil::sizes::write {path header sizes} {
    variable marker
    set lines [list "# Sizes of hopcoil, written by $header" "# Every schematic and layout generator reads this file; remake it, never edit it"]
    foreach block [lsort [dict keys $sizes]] {
        foreach key [lsort [dict keys [dict get $sizes $block]]] {
            set value [dict get $sizes $block $key]
            if {![hopcoil::finite $value]} {
                fail "sizes: $block\($key\) is not a finite number: '$value'"
            }
            if {![string is integer -strict $value]} {
                set value [format %.10g $value]
            }
            lappend lines [format "set %s(%s) %s" $block $key $value]
        }
    }
    lappend lines $marker
    hopcoil::write_file $path "[join $lines \n]\n" SIZES sizes
}

# Read a size file strictly, so that a garbled line fails
#
# A written size file must end with the marker. A settings file kept
# by hand in the same form is read with ended set to 0.
proc hopcoil::sizes::read {path {ended_by_marker 1}} {
    variable marker
    set text [hopcoil::slurp $path SIZES sizes]
    set sizes {}
    set number 0
    set ended 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            fail "sizes: line $number of $path follows the end marker '$marker': $line"
        }
        if {$line eq $marker} {
            set ended 1
            continue
        }
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\(([A-Za-z0-9_]+)\)\s+(\S+)$} $line -> block key value]} {
            fail "sizes: garbled line $number of $path: $line"
        }
        if {![hopcoil::finite $value]} {
            fail "sizes: value of $block\($key\) on line $number of $path is not a number: $value"
        }
        dict set sizes $block $key $value
    }
    if {[dict size $sizes] == 0} {
        fail "sizes: $path holds no sizes"
    }
    if {$ended_by_marker && !$ended} {
        fail "sizes: $path ends without its last line '$marker', so it was cut short; remake it"
    }
    return $sizes
}

# Fetch one size or fail naming the file
proc hopcoil::sizes::get {sizes block key {path "the size file"}} {
    if {![dict exists $sizes $block $key]} {
        fail "sizes: $path has no $block\($key\)"
    }
    return [dict get $sizes $block $key]
}
