# VCO calibration bench

source [file join [file dirname [file normalize [info script]]] vco.tcl]

# Time the run after done
#
# The settled code is held for 5 ns at the calibration voltage, then
# vtune steps to its low and to its high end for 5 ns each. Each state is
# read over its last 2 ns, as in the tune bench.
set hold 5e-9
set read 2e-9
set edge 50e-12
set step 4e-12

# Read the target and the FSM's settings and library
proc cal_inputs {} {
    set target [vcobench::env SIGNOFF_TARGET_GHZ]
    if {![hopcoil::finite $target] || $target <= 0} {
        vcobench::fail "SIGNOFF_TARGET_GHZ is not a positive number: '$target'"
    }
    set root $vcobench::root
    set path [vcobench::env HOPCOIL_COSIM_SETTINGS [file join $root rtl band_select.tcl]]
    set library [vcobench::env HOPCOIL_COSIM_LIBRARY [file join $root build cosim band_select.so]]
    set cosim [hopcoil::cosim::settings $path]

    # Refuse a library built with other parameters
    set flags [file rootname $library].flags
    if {![file isfile $library] || ![file isfile $flags]} {
        vcobench::fail "no FSM model at $library with its $flags; build it with 'make build/cosim/band_select.so'"
    }
    set built [string trim [hopcoil::slurp $flags FLAGS "cal bench"]]
    if {$built ne [hopcoil::cosim::flags $cosim]} {
        vcobench::fail "the FSM model at $library was built with '$built', not with the settings of $path; rebuild it with make"
    }
    return [dict create target [expr {$target * 1e9}] cosim $cosim library $library]
}

# Write the FSM and its bridges
#
# The d_cosim inputs follow the module's ports: clk, refclk, rst_n,
# start, then target from its top bit down. The outputs are band from
# its top bit down, then done and out_of_range.
proc cal_sources {settings inputs start} {
    set vdd [dict get $settings vdd]
    set cosim [dict get $inputs cosim]
    set period [expr {[dict get $cosim ref_period_ns] * 1e-9}]
    set width [dict get $cosim WIDTH]
    set count [hopcoil::cosim::target $cosim [dict get $inputs target]]

    # Clock the reference with its rising edges at odd half periods
    set rise 20e-12
    set sources [list [format "Vref refclk 0 pulse(0 %s %.6g %.6g %.6g %.6g %.6g)" $vdd \
        [expr {$period / 2 - $rise / 2}] $rise $rise [expr {$period / 2 - $rise}] $period]]

    # Release reset and raise start between two reference edges
    lappend sources [format "Brst rst_n 0 V = pwl(time, 0, 0, %.6g, 0, %.6g, %s)" \
        $start [expr {$start + $rise}] $vdd]
    lappend sources [format "Bstart start 0 V = pwl(time, 0, 0, %.6g, 0, %.6g, %s)" \
        $start [expr {$start + $rise}] $vdd]

    # Tie the target count's bits
    set bits {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend sources "Vtarget$k target$k 0 dc [expr {($count >> $k) & 1 ? $vdd : 0}]"
        lappend bits target$k
    }
    set analog [concat clk refclk rst_n start $bits]
    set digital [lmap node $analog {string cat d_ $node}]
    set half [expr {$vdd / 2.0}]
    lappend sources "Ain \[[join $analog]\] \[[join $digital]\] cal_in" \
        ".model cal_in adc_bridge(in_low=$half in_high=$half rise_delay=1e-12 fall_delay=1e-12)" \
        "Afsm \[[join $digital]\] \[d_band3 d_band2 d_band1 d_band0 d_done d_out_of_range\] cal_fsm" \
        ".model cal_fsm d_cosim simulation=\"[dict get $inputs library]\" delay=1e-12" \
        "Aout \[d_band3 d_band2 d_band1 d_band0 d_done d_out_of_range\] \[band3 band2 band1 band0 done out_of_range\] cal_out" \
        ".model cal_out dac_bridge(out_low=0 out_high=$vdd t_rise=50e-12 t_fall=50e-12)"
    return [list $sources $count]
}

# Load the FSM model alone before the long run
#
# ngspice goes on without the model when d_cosim cannot load it, so a
# short run of the FSM on its own fails first. Reset must leave code 8
# with done and out_of_range low.
proc cal_preflight {settings sources folder} {
    set outputs {band3 band2 band1 band0 done out_of_range}
    set deck [file join $folder cal_fsm.spice]
    set lines [list "* FSM load check" "Vclk clk 0 dc 0" {*}$sources ".control" "set num_threads=1" "tran 1e-10 4e-9"]
    foreach node $outputs {
        lappend lines "meas tran reset_$node find v($node) at=4e-9"
    }
    lappend lines ".endc" ".end"
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [vcobench::ngspice $deck [file join $folder cal_fsm.log]]
    set levels [vcobench::figures $output [lmap node $outputs {string cat reset_ $node}]]
    set half [expr {[dict get $settings vdd] / 2.0}]
    set bits [lmap {name level} $levels {expr {$level > $half}}]
    if {$bits ne {1 0 0 0 0 0}} {
        vcobench::fail "the FSM model out of reset gives band3..0, done and out_of_range '[join $bits]', not '1 0 0 0 0 0'"
    }
}

# Read one logic output at one time
proc cal_bit {times column name at vdd} {
    set level [lindex $column [lsearch -sorted -real -bisect $times $at]]
    if {abs($level - $vdd / 2.0) < 0.25 * $vdd} {
        vcobench::fail [format "%s is %.3g V at %.6g ns, neither low nor high" $name $level [expr {$at * 1e9}]]
    }
    return [expr {$level > $vdd / 2.0}]
}

# Read the band code at one time
proc cal_code {times bands at vdd} {
    set code 0
    foreach k {3 2 1 0} column $bands {
        incr code [expr {[cal_bit $times $column band$k $at $vdd] << $k}]
    }
    return $code
}

if {[catch {
    # Take the VCO model that HOPCOIL_VCO_MODEL names in place of the netlist
    if {[vcobench::env HOPCOIL_VCO_MODEL none] eq "none"} {
        set prepared [vcobench::prepare cal]
    } else {
        set prepared [vcobench::prepare_model cal $::env(HOPCOIL_VCO_MODEL)]
    }
    dict with prepared {}
    set inputs [cal_inputs]
    set folder [dict get $settings folder]
    set vdd [dict get $settings vdd]
    set cosim [dict get $inputs cosim]
    set period [expr {[dict get $cosim ref_period_ns] * 1e-9}]

    # Sample start on the second reference edge, then time done
    #
    # The search begins once start and the reset's release have passed
    # their synchronisers, latency cycles after that edge.
    set start $period
    set begin [expr {1.5 * $period}]
    set done [expr {$begin + [hopcoil::cosim::cycles $cosim] * $period}]
    set low_at [expr {$done + $hold}]
    set high_at [expr {$done + 2 * $hold}]
    set stop [expr {$done + 3 * $hold}]
    lassign [cal_sources $settings $inputs $start] sources count
    cal_preflight $settings $sources $folder
    vcobench::say [format "target %.6g GHz counts %d edges over %d reference cycles of %.4g ns; FSM built with %s" \
        [expr {[dict get $inputs target] / 1e9}] $count [dict get $cosim WINDOW] [dict get $cosim ref_period_ns] \
        [hopcoil::cosim::flags $cosim]]

    # Hold vtune at the calibration voltage, then step it to both ends
    set cal [dict get $sizes vco vtune_cal]
    set low [dict get $sizes vco vtune_low]
    set high [dict get $sizes vco vtune_high]
    lappend sources [format "Bvtune vtune 0 V = pwl(time, 0, %s, %.6g, %s, %.6g, %s, %.6g, %s, %.6g, %s, %.6g, %s)" \
        $cal $low_at $cal [expr {$low_at + $edge}] $low $high_at $low [expr {$high_at + $edge}] $high [expr {2 * $stop}] $high]

    # Kick the tank with a differential current pulse of 1 ns
    lappend sources "Bkick outn outp I = pwl(time, 0, 0, 1e-10, 0, 1.5e-10, 5e-4, 1.15e-09, 5e-4, 1.2e-09, 0, [format %.6g [expr {2 * $stop}]], 0)"

    # Save only what is measured
    set table [file join $folder cal.wave.txt]
    set control [list "save outp outn band3 band2 band1 band0 done out_of_range" "tran $step $stop 0 $step" \
        "let vd = v(outp) - v(outn)" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $table vd v(band3) v(band2) v(band1) v(band0) v(done) v(out_of_range)" \
        "meas tran done_at when v(done)=[expr {$vdd / 2.0}] rise=1"]
    set deck [file join $folder cal.spice]
    vcobench::deck $deck "VCO calibration bench" $settings [dict get $swap path] $sources $control
    vcobench::say [format "running %.4g ns with steps of at most %.4g ps; done is due at %.6g ns" \
        [expr {$stop * 1e9}] [expr {$step * 1e12}] [expr {$done * 1e9}]]
    set begun [clock milliseconds]
    set output [vcobench::ngspice $deck [file join $folder cal.log]]
    vcobench::say [format "ngspice took %.1f s" [expr {([clock milliseconds] - $begun) / 1000.0}]]

    # Hold done to the FSM's own timing
    set done_at [dict get [vcobench::figures $output done_at] done_at]
    if {abs($done_at - $done) > 0.25 * $period} {
        vcobench::fail [format "done rose at %.6g ns, not at %.6g ns as the FSM's settings give" \
            [expr {$done_at * 1e9}] [expr {$done * 1e9}]]
    }

    # Log the code and frequency of every window
    lassign [vcobench::table $table {vd v(band3) v(band2) v(band1) v(band0) v(done) v(out_of_range)}] \
        times vd b3 b2 b1 b0 done_v flag_v
    set bands [list $b3 $b2 $b1 $b0]
    set at [expr {$begin + [hopcoil::cosim::latency] * $period}]
    set trail {}
    for {set k 0} {$k < 6} {incr k} {
        set window [expr {$k < [dict get $cosim SHORT_STEPS] ? [dict get $cosim SHORT] : [dict get $cosim WINDOW]}]
        set opened [expr {$at + [dict get $cosim SETTLE] * $period}]
        lappend trail [format "%d (%.6g GHz)" [cal_code $times $bands [expr {$opened + $period / 4}] $vdd] \
            [expr {[vcobench::frequency $times $vd $opened [expr {$opened + $window * $period}]] / 1e9}]]
        set at [expr {$opened + ($window + [dict get $cosim CLOSE]) * $period}]
    }
    vcobench::say "codes counted in turn: [join $trail {, }]"

    # Measure the settled code at the calibration voltage and at both ends
    set code [cal_code $times $bands [expr {$low_at - $read}] $vdd]
    if {[cal_code $times $bands [expr {$stop - $period / 4}] $vdd] != $code} {
        vcobench::fail "the band code changed after done"
    }

    # Read out_of_range before and after done
    if {[cal_bit $times $flag_v out_of_range [expr {$done - $period}] $vdd]} {
        vcobench::fail "out_of_range is high before done"
    }
    set flag [cal_bit $times $flag_v out_of_range [expr {$low_at - $read}] $vdd]
    if {[cal_bit $times $flag_v out_of_range [expr {$stop - $period / 4}] $vdd] != $flag} {
        vcobench::fail "out_of_range changed after done"
    }
    set f_cal [vcobench::frequency $times $vd [expr {$low_at - $read}] $low_at]
    set f_low [vcobench::frequency $times $vd [expr {$high_at - $read}] $high_at]
    set f_high [vcobench::frequency $times $vd [expr {$stop - $read}] $stop]
    set target [dict get $inputs target]
    set offset [expr {100.0 * ($f_cal - $target) / $target}]
    set reach [vcobench::reach $target $f_low $f_high]
} message]} {
    vcobench::stop cal $message
}

puts [format "code = %d" $code]
puts [format "out_of_range = %d" $flag]
puts [format "done_ns = %.6g" [expr {$done_at * 1e9}]]
puts [format "f_cal_ghz = %.6g" [expr {$f_cal / 1e9}]]
puts [format "f_vtune_low_ghz = %.6g" [expr {$f_low / 1e9}]]
puts [format "f_vtune_high_ghz = %.6g" [expr {$f_high / 1e9}]]
puts [format "offset_pct = %.6g" $offset]
puts [format "error_pct = %.6g" [expr {abs($offset)}]]
puts [format "reach_pct = %.6g" $reach]
