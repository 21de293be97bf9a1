# Tests of the size file
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch sizes]

# Write a size file from lines of text, with the end marker unless told not to
proc size_file {name lines {ended 1}} {
    set path [file join $::work $name]
    if {$ended} {
        lappend lines $hopcoil::sizes::marker
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read a size file and return the status, error code and message
proc attempt {path} {
    set status [catch {hopcoil::sizes::read $path} message]
    if {$status == 0} {
        return [list 0 {} {}]
    }
    return [list $status [lrange $::errorCode 0 1] $message]
}

puts "sizes: round trip through $work"

# Write and read back every kind of value
set written [dict create \
    spiral [dict create N 4 Z 16 L1 230.0 w 13.6 s 1.6 inner_y 162.39999999999998 \
        q 5.17713747121989 freq 2.4e9 ls_nh 3.97698] \
    tank [dict create c_fixed 1.234567e-13 gain -2]]
set roundtrip [file join $work roundtrip.tcl]
hopcoil::sizes::write $roundtrip "sizes.test" $written
set read_back [hopcoil::sizes::read $roundtrip]

test sizes-roundtrip-keys "the same blocks and keys come back" -body {
    list [lsort [dict keys $read_back]] [lsort [dict keys [dict get $read_back spiral]]] \
        [lsort [dict keys [dict get $read_back tank]]]
} -result {{spiral tank} {L1 N Z freq inner_y ls_nh q s w} {c_fixed gain}}

test sizes-roundtrip-values "every value comes back within 1e-9" -body {
    set wrong {}
    dict for {block values} $written {
        dict for {key value} $values {
            set got [hopcoil::sizes::get $read_back $block $key $roundtrip]
            if {[near $got $value 1e-9] ne "ok"} {
                lappend wrong "$block($key): [near $got $value 1e-9]"
            }
        }
    }
    set wrong
} -result {}

test sizes-roundtrip-integers "whole numbers stay whole" -body {
    list [dict get $read_back spiral N] [dict get $read_back tank gain]
} -result {4 -2}

test sizes-header "the file starts with its header" -body {
    set channel [open $roundtrip r]
    set first [gets $channel]
    close $channel
    set first
} -result {# Sizes of hopcoil, written by sizes.test}

puts "sizes: refusals"

# Accept a plain line and refuse one past it
test sizes-plain-line "a plain line and comments are read" -body {
    hopcoil::sizes::read [size_file plain.tcl {{# comment} {} {set spiral(N) 4}}]
} -result {spiral {N 4}}
test sizes-garbled-line "a line with an unclosed index fails" -body {
    attempt [size_file garbled.tcl {{set spiral(N) 4} {set spiral(Z 16}}]
} -match glob -result {1 {HOPCOIL SIZES} {*garbled line 2 of *garbled.tcl: set spiral(Z 16}}
test sizes-two-values "a line with two values fails" -body {
    attempt [size_file two.tcl {{set spiral(N) 4 5}}]
} -match glob -result {1 {HOPCOIL SIZES} {*garbled line 1*}}
test sizes-text-value "a value that is a word fails" -body {
    attempt [size_file word.tcl {{set spiral(N) four}}]
} -match glob -result {1 {HOPCOIL SIZES} {*value of spiral(N) on line 1 of *word.tcl is not a number: four}}
test sizes-trailing-text "a number with trailing text fails" -body {
    attempt [size_file trailing.tcl {{set spiral(w) 13.6um}}]
} -match glob -result {1 {HOPCOIL SIZES} {*spiral(w)*is not a number: 13.6um}}
test sizes-nan-value "NaN is not a number" -body {
    attempt [size_file nan.tcl {{set spiral(w) NaN}}]
} -match glob -result {1 {HOPCOIL SIZES} {*spiral(w)*is not a number: NaN}}
test sizes-empty-file "a file of comments only fails" -body {
    attempt [size_file empty.tcl {{# nothing}}]
} -match glob -result {1 {HOPCOIL SIZES} {*holds no sizes}}
test sizes-no-marker "a file without its end marker fails as cut short" -body {
    attempt [size_file cut.tcl {{set spiral(N) 4} {set spiral(w) 6}} 0]
} -match glob -result {1 {HOPCOIL SIZES} {*cut.tcl ends without its last line '# end of sizes', so it was cut short*}}
test sizes-after-marker "a size after the end marker fails" -body {
    attempt [size_file after.tcl {{set spiral(N) 4} {# end of sizes} {set spiral(w) 6}} 0]
} -match glob -result {1 {HOPCOIL SIZES} {*line 3 of *after.tcl follows the end marker*}}
test sizes-write-marker "the writer ends the file with the marker" -body {
    set channel [open $roundtrip r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lindex $lines end
} -result {# end of sizes}
test sizes-missing-file "a missing file fails" -body {
    attempt [file join $work absent.tcl]
} -match glob -result [list 1 {HOPCOIL SIZES} "*cannot read [file join $work absent.tcl]"]

# Fetch a present key and refuse an absent one
test sizes-get-present "get returns a present key" -body {
    hopcoil::sizes::get $read_back spiral Z $roundtrip
} -result 16
test sizes-get-missing-key "get fails on a missing key naming the file" -body {
    list [catch {hopcoil::sizes::get $read_back spiral area $roundtrip} message] [lrange $::errorCode 0 1] $message
} -result [list 1 {HOPCOIL SIZES} "sizes: $roundtrip has no spiral(area)"]
test sizes-get-missing-block "get fails on a missing block" -body {
    list [catch {hopcoil::sizes::get $read_back bank c_unit $roundtrip} message] $message
} -result [list 1 "sizes: $roundtrip has no bank(c_unit)"]

# Exit non-zero on a missing size file from the command line
test sizes-cli-missing-file "command line exits non-zero on a missing size file" -body {
    lassign [hopcoil_run model -sizes [file join $work absent.tcl]] status output
    list [expr {$status != 0}] [string match "*cannot read*absent.tcl*" $output]
} -result {1 1}

test sizes-write-nan {the writer refuses a value its reader would refuse} -body {
    hopcoil::sizes::write [file join [scratch sizes-write-nan] s.tcl] test [dict create spiral [dict create w NaN]]
} -returnCodes error -match glob -result "*spiral(w) is not a finite number*"

cleanupTests
