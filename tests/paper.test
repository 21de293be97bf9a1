# Tests of the paper's 8 nH study
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch paper]
set paper [dict get [hopcoil::stack::load [file join $root tests cases paper.stack]] process]

puts "paper: running hopcoil paper (both searches at four frequencies and the free case)"
set started [clock milliseconds]
lassign [hopcoil_run paper] status output
set channel [open [file join $work paper.txt] w]
puts $channel $output
close $channel
puts [format "  exit status %d after %.1f s; output in %s" $status \
    [expr {([clock milliseconds] - $started) / 1000.0}] [file join $work paper.txt]]

test paper-runs "hopcoil paper exits 0" -body {
    set status
} -result 0

# Split the output into the block of each fixed-case frequency
set blocks {}
set frequency ""
foreach line [split $output \n] {
    if {[regexp {^== fixed case at (\S+) GHz} $line -> frequency]} {
        dict set blocks $frequency {}
        continue
    }
    if {[string match "==*" $line]} {
        set frequency ""
    }
    if {$frequency ne ""} {
        dict lappend blocks $frequency $line
    }
}

# Read one name = number line of a block
proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    return ""
}

# Rebuild the Q of a printed point from the model
proc point_q {lines method freq} {
    foreach line $lines {
        if {[regexp "^$method point: N = (\\d+), Z = (\\d+), side = (\\S+) um" $line -> N Z side]} {
            return [dict get [hopcoil::model::evaluate [hopcoil::geometry::spiral $N $Z $side $side 15 5] \
                $::paper $freq] q]
        }
    }
    return ""
}

foreach frequency {0.6 1 1.6 3} {
    set lines [expr {[dict exists $blocks $frequency] ? [dict get $blocks $frequency] : {}}]
    set grid_q [figure $lines grid_q]
    set genetic_q [figure $lines genetic_q]
    set genetic_evaluations [figure $lines genetic_evaluations]
    set grid_evaluations [figure $lines grid_evaluations]
    if {$grid_q ne "" && $genetic_evaluations ne "" && $grid_evaluations ne ""} {
        puts [format "  %s GHz: grid %.5f, genetic %.5f, evaluations %d against %d (ratio %.2f)" $frequency \
            $grid_q $genetic_q $genetic_evaluations $grid_evaluations [expr {double($genetic_evaluations) / $grid_evaluations}]]
    }

    test paper-lines-$frequency "the four lines at $frequency GHz" -body {
        list [string is double -strict $grid_q] [string is double -strict $genetic_q] \
            [string is integer -strict $genetic_evaluations] [string is integer -strict $grid_evaluations]
    } -result {1 1 1 1}
    test paper-to-1pct-$frequency "evaluations to come within 1% lie inside the run at $frequency GHz" -body {
        set reached [figure $lines genetic_evaluations_to_1pct]
        list [string is integer -strict $reached] [expr {$reached ne "" && $reached <= $genetic_evaluations}]
    } -result {1 1}
    test paper-within-1pct-$frequency "optimiser within 1% of the grid at $frequency GHz" -body {
        near $genetic_q $grid_q 0.01
    } -result ok
    foreach method {grid genetic} {
        test paper-$method-point-$frequency "printed $method point gives its Q at $frequency GHz" -body {
            near [point_q $lines $method [expr {$frequency * 1e9}]] [set ${method}_q] 1e-5
        } -result ok
    }
}

# Read Table 1 from its fixture and find each row in the printed table
set table {}
set channel [open [file join $root tests fixtures paper_table1.csv] r]
foreach line [split [read $channel] \n] {
    if {[regexp {^[0-9]} $line]} { lappend table [split $line ,] }
}
close $channel
test paper-table1 "each row of Table 1 is printed beside hopcoil" -body {
    set missing {}
    foreach row $table {
        lassign $row f side_opt side_contour q_opt q_contour q_measured
        set pattern "^$f\\s+$side_opt um $q_opt\\s+$side_contour um $q_contour\\s+$q_measured\\s+\\S+ um \\S+\\s+\\S+ um \\S+\\s*$"
        if {![regexp -line $pattern $output]} { lappend missing $f }
    }
    list [llength $table] $missing
} -result {4 {}}

# Check the free case against the paper's optimum and the section 4 bounds
test paper-free-optimum "the free case is printed beside the paper's optimum" -body {
    list [regexp -line {^N\s+4\s+\d+\s*$} $output] [regexp -line {^L1\s+344\.7\s+\S+\s*$} $output] \
        [regexp -line {^w\s+12\.2\s+\S+\s*$} $output] [regexp -line {^Q\s+5\.8\s+\S+\s*$} $output]
} -result {1 1 1 1}
test paper-free-bounds "the free point meets every bound of section 4" -body {
    if {![regexp {free point: Ls = (\S+) nH, Rs = (\S+) ohm, Cs = (\S+) fF, CSi = (\S+) fF, Cox = (\S+) fF, RSi = (\S+) ohm} \
            $output -> ls rs cs csi cox rsi]} {
        return "no free point line"
    }
    # Allow the last printed digit of Ls, which sits on the tolerance edge
    list [expr {abs($ls / 8.0 - 1.0) <= 0.02 + 1e-5}] [expr {$rs <= 15}] [expr {$cs <= 30}] [expr {$csi <= 80}] \
        [expr {$cox <= 180}] [expr {$rsi <= 500}]
} -result {1 1 1 1 1 1}

cleanupTests
