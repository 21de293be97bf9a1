# Tests of the lumped spiral model
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch model]
set process [hopcoil::stack::corner [hopcoil::stack::read]]
set geometry [hopcoil::geometry::spiral 4 16 230 230 13.6 1.6]
set pi [expr {acos(-1)}]

# Write the model at f0 as a subcircuit and a deck around it
#
# Port b and the substrate are grounded and port a is driven by 1 A,
# so v(a) is the impedance of the grounded-port spiral.
proc spice_q {f0} {
    set model [hopcoil::model::evaluate $::geometry $::process $f0]
    set subcircuit [file join $::work spiral_$f0.spice]
    set channel [open $subcircuit w]
    puts -nonewline $channel [hopcoil::netlist::spiral hopcoil_spiral_model $model]
    close $channel

    set deck [file join $::work q_$f0.spice]
    set channel [open $deck w]
    puts $channel "hopcoil spiral model Q at $f0 Hz
.include $subcircuit
Xspiral a 0 0 hopcoil_spiral_model
Idrive 0 a dc 0 ac 1
.ac lin 1 $f0 $f0
.control
set num_threads=1
run
let q = imag(v(a)) / real(v(a))
print q
.endc
.end"
    close $channel

    # Run ngspice on one thread
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1]
    if {![regexp -line {^q = (\S+)} $output -> q]} {
        error "no q in the ngspice output:\n$output"
    }
    return [list $q $model]
}

puts "model: process values the hand calculations use"

# Check the values written out below against the reader
test model-hand-inputs "process values of the hand calculations" -body {
    list [dict get $process sheet_ohm] [dict get $process t_um] [dict get $process tc1] \
        [dict get $process tc2] [dict get $process tref] [dict get $process temp] [dict get $geometry length]
} -result {0.029 1.26 0.0035 -7.5e-7 30.0 27 2717.6}

puts "model: Rs with the skin depth below the met5 thickness"

# Work out Rs at 10 GHz by hand
#
# rho   = 0.029 x 1.26e-6 x (1 + 3.5e-3 x (27 - 30) - 7.5e-7 x (27 - 30)^2)
#       = 3.654e-8 x 0.98949325 = 3.61561e-8 ohm m
# delta = sqrt(3.61561e-8 / (pi x 4 pi e-7 x 1e10)) = 0.95700 um, below t = 1.26 um
# t_eff = 0.95700 x (1 - exp(-1.26 / 0.95700)) = 0.70048 um
# Rs    = 3.61561e-8 x 2717.6e-6 / (13.6e-6 x 0.70048e-6) = 10.314 ohm
# The transcription's e^(-l/delta) has l/delta = 2840, so its t_eff is
# delta itself and Rs = 3.61561e-8 x 2717.6e-6 / (13.6e-6 x 0.95700e-6) = 7.5496 ohm.
set rho [expr {0.029 * 1.26e-6 * (1 + 3.5e-3 * (27 - 30) - 7.5e-7 * (27 - 30) ** 2)}]
set delta [expr {sqrt($rho / ($pi * 4e-7 * $pi * 1e10))}]
set rs_hand [expr {$rho * 2717.6e-6 / (13.6e-6 * $delta * (1 - exp(-1.26e-6 / $delta)))}]
set rs_transcribed [expr {$rho * 2717.6e-6 / (13.6e-6 * $delta * (1 - exp(-2717.6e-6 / $delta)))}]
set at_10ghz [hopcoil::model::evaluate $geometry $process 1e10]

test model-skin-depth "skin depth at 10 GHz is below the met5 thickness" -body {
    list [near [dict get $at_10ghz delta] $delta 1e-6] [expr {[dict get $at_10ghz delta] < 1.26e-6}]
} -result {ok 1}
test model-rs-hand-figures "hand figures of Rs agree with the written ones" -body {
    list [near $delta 0.95700e-6 1e-4] [near $rs_hand 10.314 1e-4] [near $rs_transcribed 7.5496 1e-4]
} -result {ok ok ok}
test model-rs-10ghz "Rs at 10 GHz against the hand value" -body {
    near [dict get $at_10ghz rs] $rs_hand 1e-3
} -result ok
test model-rs-not-transcribed "Rs at 10 GHz is not the e^(-l/delta) value" -body {
    expr {[near [dict get $at_10ghz rs] $rs_transcribed 1e-3] ne "ok"}
} -result 1

# Fall back to the DC resistance at 1 Hz
#
# Rdc = 3.61561e-8 x 2717.6e-6 / (13.6e-6 x 1.26e-6) = 5.7340 ohm, and at
# 1 Hz delta is 96 mm, so Rs is above Rdc by t / (2 delta), under 1e-5.
test model-rs-dc "Rs at 1 Hz equals the DC resistance" -body {
    set at_1hz [hopcoil::model::evaluate $geometry $process 1]
    list [near [dict get $at_1hz rs] 5.7340 1e-4] [near [dict get $at_1hz rdc] 5.7340 1e-4]
} -result {ok ok}

puts "model: Q against ngspice .ac on the subcircuit"

# Compare Q with Im(Z)/Re(Z) from ngspice within 1%
foreach f0 {1.6e9 2.4e9} {
    test model-q-spice-$f0 "Q at $f0 Hz against ngspice .ac" -body {
        lassign [spice_q $f0] q model
        puts [format "  %s Hz: model Q %.5f, ngspice Q %.5f" $f0 [dict get $model q] $q]
        near [dict get $model q] $q 0.01
    } -result ok
}

# Divide the last term of Q by Rs^2 as the transcription does
test model-q-not-transcribed "Q with the last term over Rs^2 misses ngspice by more than 1%" -body {
    lassign [spice_q 2.4e9] spice model
    foreach name {ls rs rp cs cp} {
        set $name [dict get $model $name]
    }
    set omega [expr {2.0 * $pi * 2.4e9}]
    set ratio [expr {$omega * $ls / $rs}]
    set transcribed [expr {$ratio * $rp / ($rp + ($ratio * $ratio + 1.0) * $rs) \
        * (1.0 - $rs * $rs * ($cs + $cp) / $ls - $omega * $omega * $ls * ($cs + $cp) / ($rs * $rs))}]
    puts [format "  transcribed Q %.5f against ngspice Q %.5f" $transcribed $spice]
    expr {[near $transcribed $spice 0.01] ne "ok"}
} -result 1

puts "model: tank resistance and refusals"

# Take the tank resistance as Q omega Ls
foreach f0 {1.6e9 2.4e9} {
    test model-r-tank-$f0 "r_tank is q omega Ls at $f0 Hz" -body {
        set model [hopcoil::model::evaluate $geometry $process $f0]
        near [dict get $model r_tank] [expr {[dict get $model q] * 2.0 * $pi * $f0 * [dict get $model ls]}] 1e-12
    } -result ok
}

# Refuse frequencies that are not positive numbers
foreach {name f} {zero 0 negative -2.4e9 text abc empty {} nan NaN} {
    test model-frequency-$name "frequency '$f' is refused" -body {
        list [catch {hopcoil::model::evaluate $geometry $process $f} message] [lrange $::errorCode 0 1] $message
    } -match glob -result {1 {HOPCOIL MODEL} {*frequency must be a positive number*}}
}

# Run the command line on a size file of the same spiral
set sizes [file join $work sizes.tcl]
hopcoil::sizes::write $sizes "model.test" [dict create spiral [dict create N 4 Z 16 L1 230 L2 230 w 13.6 s 1.6]]
test model-cli-q "command line prints the model's Q" -body {
    lassign [hopcoil_run model -sizes $sizes -freq 2.4e9] status output
    regexp -line {^q = (\S+)$} $output -> q
    list $status [near $q [dict get [hopcoil::model::evaluate $geometry $process 2.4e9] q] 1e-5]
} -result {0 ok}
test model-cli-zero-frequency "command line exits non-zero at 0 Hz" -body {
    lassign [hopcoil_run model -sizes $sizes -freq 0] status output
    list [expr {$status != 0}] [string match "*-freq must be a positive number, not '0'*" $output] [string match "*while executing*" $output]
} -result {1 1 0}

cleanupTests
