# GDS structure reader

namespace eval hopcoil::gds {
    namespace export cells
}

proc hopcoil::gds::fail {message} {
    return -code error -errorcode {HOPCOIL GDS} $message
}

# List the structure names of a GDS file
#
# Each record starts with its length, type and data type. The file must
# open with the 6-byte HEADER record and hold records whose lengths add up
# to its size.
proc hopcoil::gds::cells {path} {
    if {![file exists $path]} {
        fail "gds: cannot read $path"
    }
    if {![file isfile $path]} {
        fail "gds: $path is not a file"
    }
    if {![file readable $path]} {
        fail "gds: cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size < 6} {
        fail "gds: $path is empty or too short to be GDS"
    }
    binary scan $data Su1cu1cu1 length type kind
    if {$length != 6 || $type != 0x00 || $kind != 0x02} {
        fail "gds: $path does not start with a GDS header"
    }
    set names {}
    set at 0
    set ended 0
    while {$at + 4 <= $size} {
        binary scan $data @${at}Su1cu1 length type
        if {$length < 4 || $at + $length > $size} {
            fail "gds: $path has a broken record at byte $at"
        }
        if {$type == 0x06} {
            lappend names [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] "\0"]
        } elseif {$type == 0x04} {
            set ended 1
            break
        }
        incr at $length
    }
    if {!$ended} {
        fail "gds: $path ends before its ENDLIB record"
    }
    return $names
}
