# Kit device characterisation

namespace eval hopcoil::characterise {
    variable defaults [dict create -root build/characterise -pdk-root "" -kit "" -ngspice ngspice -limits ""]
    variable models {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt pfet_01v8_hvt}
    variable resistors {res_high_po res_xhigh_po}
    # Count the runs and seconds of each kind of run
    variable timings {}
    variable steps 24
    # Read these BSIM4 operating point values of every point
    variable op_names {id gm gds gmbs vth vdsat cgg cgs cgd cdd cdb cgso cgdo cgbo capbd}
}

proc hopcoil::characterise::fail {message} {
    return -code error -errorcode {HOPCOIL CHARACTERISE} "characterise: $message"
}

# Set the options that every later call takes by default
proc hopcoil::characterise::configure {args} {
    variable defaults
    if {[llength $args] == 0} {
        return $defaults
    }
    set defaults [options configure $args]
    return $defaults
}

# Merge options with the defaults, refusing unknown ones
proc hopcoil::characterise::options {who arguments} {
    variable defaults
    if {[llength $arguments] % 2 != 0} {
        fail "$who: options come in pairs, not '$arguments'"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            fail "$who: unknown option '$name' (known: [join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $arguments]
}

# Return the count and seconds of ngspice runs of each kind
proc hopcoil::characterise::timings {} {
    variable timings
    return $timings
}

# Turn an argument into a number or fail naming it
proc hopcoil::characterise::number {who name value {sign any}} {
    if {![hopcoil::finite $value]} {
        fail "$who: $name '$value' is not a number"
    }
    set value [expr {double($value)}]
    if {$sign eq "positive" && $value <= 0} {
        fail "$who: $name must be positive, not $value"
    }
    return [format %.12g $value]
}

proc hopcoil::characterise::numbers {who name values} {
    if {[catch {llength $values}] || [llength $values] == 0} {
        fail "$who: $name '$values' is not a list of numbers"
    }
    return [lmap value $values {number $who "$name value" $value}]
}

proc hopcoil::characterise::count {who name value} {
    if {![string is integer -strict $value] || $value < 1} {
        fail "$who: $name '$value' is not a whole number of 1 or more"
    }
    return [expr {int($value)}]
}

proc hopcoil::characterise::model {who model} {
    variable models
    if {$model ni $models} {
        fail "$who: model '$model' is not one of [join $models {, }]"
    }
    return $model
}

# Take a corner dict, or a corner name from the limits file
proc hopcoil::characterise::corner {who corner options} {
    if {[llength $corner] == 1} {
        set path [dict get $options -limits]
        if {$path eq ""} {
            set path [file join [file dirname $hopcoil::home] signoff hopcoil.limits.toml]
        }
        return [hopcoil::corners::find [hopcoil::corners::read $path] $corner]
    }
    return [hopcoil::corners::check $corner]
}

# Name of the BSIM4 device inside the kit's subcircuit of instance Xm
proc hopcoil::characterise::device {instance model} {
    return "@m.[string tolower $instance].msky130_fd_pr__$model"
}

# Read a result file strictly into a dict of numbers
#
# Returns {ok values} or {bad reason}; the reason names the file and line.
proc hopcoil::characterise::load {path key names} {
    if {![file readable $path]} {
        return [list bad "$path cannot be read"]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    set seen_key 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            return [list bad "garbled line $number of $path: $line"]
        }
        if {$name eq "key"} {
            if {$value ne $key} {
                return [list stale "$path holds another key on line $number"]
            }
            set seen_key 1
            continue
        }
        if {$name ni $names} {
            return [list bad "unknown value '$name' on line $number of $path: $line"]
        }
        if {[dict exists $values $name]} {
            return [list bad "value '$name' given twice, again on line $number of $path: $line"]
        }
        if {![hopcoil::finite $value]} {
            return [list bad "value of $name is not a finite number on line $number of $path: $line"]
        }
        dict set values $name [expr {double($value)}]
    }
    if {!$seen_key} {
        return [list bad "$path has no key line"]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            return [list bad "$path has no value $name"]
        }
    }
    return [list ok $values]
}

# Run one ngspice deck and parse its name = value lines strictly
proc hopcoil::characterise::simulate {kind deck log names options} {
    variable timings
    set folder [file normalize [file dirname $deck]]
    set program [dict get $options -ngspice]
    if {[string first / $program] >= 0} {
        set program [file normalize $program]
    }

    # Keep the kit's compatibility settings in the run folder, where ngspice looks first
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set start [clock milliseconds]
    set status [catch {
        exec env SPICE_USERINIT_DIR=$folder sh -c {cd "$1" && exec "$2" -b "$3"} sh \
            $folder $program [file tail $deck] > $log 2>@1
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![dict exists $timings $kind]} {
        dict set timings $kind [dict create runs 0 seconds 0.0]
    }
    dict set timings $kind runs [expr {[dict get $timings $kind runs] + 1}]
    dict set timings $kind seconds [expr {[dict get $timings $kind seconds] + $seconds}]

    if {$status} {
        set first ""
        if {[file readable $log]} {
            set channel [open $log r]
            regexp -line {^.*Error.*$} [read $channel] first
            close $channel
        }
        fail "ngspice run of $deck failed ([expr {$first eq "" ? $message : [string trim $first]}]); see $log"
    }
    if {![file exists $log] || [file size $log] == 0} {
        fail "ngspice run of $deck gave no output; see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set number 0
    set values {}
    foreach line [split $text \n] {
        incr number
        if {[string match *Error* $line] || [string match *error:* $line]} {
            fail "ngspice run of $deck reported an error on line $number of $log: $line"
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            fail "ngspice printed $name twice, again on line $number of $log: $line"
        }
        if {![hopcoil::finite $value]} {
            fail "ngspice printed a value of $name that is not a finite number on line $number of $log: $line"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "ngspice printed no $name; see $log"
        }
    }
    return [list $values $seconds]
}

# Return the values of one run, from the cache or from ngspice
#
# A cached file that is missing a value or holds a garbled or
# non-finite one is rebuilt once; a rebuilt file that is still bad
# stops with an error naming the file and line.
proc hopcoil::characterise::cached {kind corner key names deck options} {
    set folder [file join [dict get $options -root] [dict get $corner name]]
    file mkdir $folder
    # Keep the key on one line, even with a netlist in it
    set key [string map {\\ \\\\ \n \\n} [list kind $kind corner $corner {*}$key]]
    set base [file join $folder $kind-[format %08x [zlib crc32 $key]]]
    set path $base.txt

    lassign [load $path $key $names] state values
    if {$state eq "ok"} {
        return $values
    }

    # Write the deck with the corner's header and run it
    set header [hopcoil::corners::header $corner -root [dict get $options -pdk-root] -kit [dict get $options -kit]]
    set channel [open $base.spice w]
    puts $channel "* hopcoil characterisation, $kind at [dict get $corner name]"
    puts -nonewline $channel $header
    puts $channel $deck
    close $channel
    lassign [simulate $kind $base.spice $base.log $names $options] values seconds

    # Write the result next to a part file, then move it in place
    set lines [list "# $kind at [dict get $corner name], from ngspice in $seconds s; remade when a value is bad" "key = $key"]
    foreach name $names {
        lappend lines "$name = [dict get $values $name]"
    }
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path

    lassign [load $path $key $names] state values
    if {$state ne "ok"} {
        fail "rebuilt result is still bad: $values"
    }
    return $values
}

# Control lines that print one operating point of device Xm as point i
proc hopcoil::characterise::print_point {model i} {
    variable op_names
    set device [device Xm $model]
    set lines [lmap name $op_names {string cat "let ${name}_$i = $device\[$name\]"}]
    lappend lines "print [join [point_names $i] { }]"
    return $lines
}

proc hopcoil::characterise::point_names {i} {
    variable op_names
    return [lmap name $op_names {string cat ${name}_$i}]
}

# Turn the printed operating point i into the returned dict
#
# The BSIM4 operating point gives intrinsic capacitances only, so the
# overlap and drain junction capacitances are added to them here.
proc hopcoil::characterise::point {values i vgs} {
    variable op_names
    foreach name $op_names {
        set $name [dict get $values ${name}_$i]
    }
    return [dict create vgs $vgs id $id gm $gm gds $gds gmb $gmbs \
        cgg [expr {abs($cgg + $cgso + $cgdo + $cgbo)}] \
        cgs [expr {abs($cgs) + $cgso}] \
        cgd [expr {abs($cgd) + $cgdo}] \
        cdd [expr {abs($cdd + $cgdo + $capbd)}] \
        cdb [expr {abs($cdb) + $capbd}] \
        vth $vth vdsat $vdsat]
}

# Diffusion areas and perimeters of one finger as xschem writes them
#
# A finger inside a device of many fingers shares each diffusion with
# its neighbour, so it carries half the area and one side's perimeter.
proc hopcoil::characterise::diffusion {w {shared 0}} {
    set share [expr {$shared ? 0.5 : 1.0}]
    set area [format %.6g [expr {$share * 0.29 * $w}]]
    set perimeter [format %.6g [expr {$share * 2.0 * ($w + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter nrd=[format %.6g [expr {0.29 / $w}]] nrs=[format %.6g [expr {0.29 / $w}]]"
}

# Diffusion areas and perimeters of a whole device of nf fingers, as xschem writes them
proc hopcoil::characterise::geometry {w nf} {
    set finger [expr {double($w) / $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    set ad [format %.6g [expr {$drains * $finger * 0.29}]]
    set as [format %.6g [expr {$sources * $finger * 0.29}]]
    set pd [format %.6g [expr {2.0 * $drains * ($finger + 0.29)}]]
    set ps [format %.6g [expr {2.0 * $sources * ($finger + 0.29)}]]
    set nr [format %.6g [expr {0.29 / $w}]]
    return "ad=$ad as=$as pd=$pd ps=$ps nrd=$nr nrs=$nr"
}

# Netlist of one finger with its drain at vds or tied to the gate
proc hopcoil::characterise::finger {model w l vds vbs} {
    set drain [expr {$vds eq "diode" ? "g" : "d"}]
    set lines [list "Xm $drain g 0 b sky130_fd_pr__$model w=$w l=$l nf=1 [diffusion $w]" \
        "vg g 0 dc 0" "vb b 0 dc $vbs"]
    if {$vds ne "diode"} {
        lappend lines "vd d 0 dc $vds"
    }
    return $lines
}

proc hopcoil::characterise::drain {who vds} {
    if {$vds eq "diode"} {
        return diode
    }
    return [number $who vds $vds]
}

# Check the arguments that every finger run shares
proc hopcoil::characterise::finger_arguments {who corner model w l vds vbs arguments} {
    set options [options $who $arguments]
    return [list $options [corner $who $corner $options] [model $who $model] [number $who w $w positive] \
        [number $who l $l positive] [drain $who $vds] [number $who vbs $vbs]]
}

# Operating points of one finger over a list of gate voltages
proc hopcoil::characterise::mos {corner model w l vds vbs vgs_list args} {
    set who mos
    lassign [finger_arguments $who $corner $model $w $l $vds $vbs $args] options corner model w l vds vbs
    set vgs_list [numbers $who vgs_list $vgs_list]

    set lines [finger $model $w $l $vds $vbs]
    lappend lines .control "set num_threads=1" "set numdgt=12"
    set names {}
    set i 0
    foreach vgs $vgs_list {
        lappend lines "alter vg dc = $vgs" op {*}[print_point $model $i] "destroy all"
        lappend names {*}[point_names $i]
        incr i
    }
    lappend lines .endc .end
    set values [cached mos $corner [list model $model w $w l $l vds $vds vbs $vbs vgs_list $vgs_list] \
        $names [join $lines \n] $options]
    set result {}
    set i 0
    foreach vgs $vgs_list {
        lappend result [point $values $i $vgs]
        incr i
    }
    return $result
}

# Operating point of one finger at a drain current, by bisection on vgs
#
# The bisection keeps the end whose current lies below the target as
# low, so the range may be given in either order and for either type.
proc hopcoil::characterise::mos_at_current {corner model w l vds vbs id args} {
    variable steps
    set who mos_at_current
    set range ""
    if {[llength $args] % 2 == 0 && [dict exists $args -range]} {
        set range [dict get $args -range]
        set args [dict remove $args -range]
    }
    lassign [finger_arguments $who $corner $model $w $l $vds $vbs $args] options corner model w l vds vbs
    set id [number $who id $id positive]
    if {$range eq ""} {
        set top [dict get $corner vdd]
        set range [list 0 [expr {[string match p* $model] ? -$top : $top}]]
    }
    if {[llength $range] != 2} {
        fail "$who: -range '$range' is not two gate voltages"
    }
    lassign [numbers $who -range $range] first second
    if {$first == $second} {
        fail "$who: -range '$range' has two equal ends"
    }

    # Bisect in the control language, holding the ends in variables across plots
    set device [device Xm $model]
    set lines [finger $model $w $l $vds $vbs]
    lappend lines .control "set num_threads=1" "set numdgt=12"
    foreach {name vgs} [list first $first second $second] {
        lappend lines "alter vg dc = $vgs" op "let id_$name = abs($device\[id\])" "print id_$name" \
            "set current_$name = \"\$&id_$name\"" "destroy all"
    }
    lappend lines "if \$current_first < \$current_second" "set below = $first" "set above = $second" \
        else "set below = $second" "set above = $first" end "repeat $steps" \
        "let middle = (\$below + \$above) / 2" "set guess = \"\$&middle\"" \
        "alter vg dc = \$guess" op \
        "let current = abs($device\[id\])" \
        "if current > $id" "set above = \$guess" else "set below = \$guess" end \
        "destroy all" end \
        "let vgs_final = (\$below + \$above) / 2" "print vgs_final" \
        "alter vg dc = \$&vgs_final" op {*}[print_point $model 0] \
        .endc .end
    set names [list id_first id_second vgs_final {*}[point_names 0]]
    set values [cached mos_at_current $corner \
        [list model $model w $w l $l vds $vds vbs $vbs id $id range [list $first $second]] \
        $names [join $lines \n] $options]

    # Refuse a current that the range does not bracket
    set low [expr {min([dict get $values id_first], [dict get $values id_second])}]
    set high [expr {max([dict get $values id_first], [dict get $values id_second])}]
    if {$id <= $low || $id >= $high} {
        fail [format "%s: drain current id %g A of %s w=%s l=%s at %s is out of reach; vgs from %s to %s gives %g to %g A" \
            $who $id $model $w $l [dict get $corner name] $first $second $low $high]
    }
    set found [point $values 0 [dict get $values vgs_final]]
    set off [expr {abs(abs([dict get $found id]) - $id) / $id}]
    if {$off > 1e-3} {
        fail [format "%s: bisection for id %g A of %s ended at %g A (vgs %g); the current is not monotonic in vgs over %s" \
            $who $id $model [dict get $found id] [dict get $found vgs] $range]
    }
    return $found
}

# Control lines that print the port impedance of source vp as point i
proc hopcoil::characterise::print_port {source f i} {
    return [list \
        "let y_$i = -i($source)" \
        "let c_par_$i = imag(y_$i) / (2 * pi * $f)" \
        "let g_par_$i = real(y_$i)" \
        "let z_$i = 1 / y_$i" \
        "let r_ser_$i = real(z_$i)" \
        "let c_ser_$i = -1 / (2 * pi * $f * imag(z_$i))" \
        "print c_par_$i g_par_$i r_ser_$i c_ser_$i"]
}

proc hopcoil::characterise::port_names {i} {
    return [list c_par_$i g_par_$i r_ser_$i c_ser_$i]
}

# Series impedance of one bank unit with its switch on and off
proc hopcoil::characterise::bank_unit {corner cap_w cap_l sw_w sw_l sw_nf vb rb f args} {
    set who bank_unit
    set options [options $who $args]
    set corner [corner $who $corner $options]
    set cap_w [number $who cap_w $cap_w positive]
    set cap_l [number $who cap_l $cap_l positive]
    set sw_w [number $who sw_w $sw_w positive]
    set sw_l [number $who sw_l $sw_l positive]
    set sw_nf [count $who sw_nf $sw_nf]
    set vb [number $who vb $vb]
    set rb [number $who rb $rb positive]
    set f [number $who f $f positive]
    set vdd [dict get $corner vdd]

    set lines [list \
        "Xc p d sky130_fd_pr__cap_mim_m3_1 w=$cap_w l=$cap_l" \
        "Xs d g 0 0 sky130_fd_pr__nfet_01v8 w=$sw_w l=$sw_l nf=$sw_nf [geometry $sw_w $sw_nf]" \
        "rb d bias $rb" \
        "vb bias 0 dc $vb" \
        "vg g 0 dc $vdd" \
        "vp p 0 dc $vdd ac 1" \
        "Xmim m 0 sky130_fd_pr__cap_mim_m3_1 w=$cap_w l=$cap_l" \
        "vm m 0 dc 0 ac 1" \
        .control "set num_threads=1" "set numdgt=12" \
        "ac lin 1 $f $f" {*}[print_port vp $f 0] \
        "let c_mim = imag(-i(vm)) / (2 * pi * $f)" "print c_mim" \
        "destroy all" \
        "alter vg dc = 0" \
        "ac lin 1 $f $f" {*}[print_port vp $f 1] \
        .endc .end]
    set names [list {*}[port_names 0] {*}[port_names 1] c_mim]
    set values [cached bank_unit $corner \
        [list cap_w $cap_w cap_l $cap_l sw_w $sw_w sw_l $sw_l sw_nf $sw_nf vb $vb rb $rb f $f] \
        $names [join $lines \n] $options]
    return [dict create \
        c_on [dict get $values c_ser_0] r_on [dict get $values r_ser_0] \
        c_off [dict get $values c_ser_1] r_off [dict get $values r_ser_1] \
        c_mim [dict get $values c_mim]]
}

# Gate admittance of an inversion-mode varactor over gate and tuning voltages
proc hopcoil::characterise::varactor_grid {corner w l nf vgate_list vtune_list f args} {
    set who varactor_grid
    set options [options $who $args]
    set corner [corner $who $corner $options]
    set w [number $who w $w positive]
    set l [number $who l $l positive]
    set nf [count $who nf $nf]
    set vgate_list [numbers $who vgate_list $vgate_list]
    set vtune_list [numbers $who vtune_list $vtune_list]
    set f [number $who f $f positive]

    set lines [list \
        "Xv t g t 0 sky130_fd_pr__nfet_01v8 w=$w l=$l nf=$nf [geometry $w $nf]" \
        "vg g 0 dc 0 ac 1" \
        "vt t 0 dc 0" \
        .control "set num_threads=1" "set numdgt=12"]
    set names {}
    set i 0
    foreach vgate $vgate_list {
        foreach vtune $vtune_list {
            lappend lines "alter vg dc = $vgate" "alter vt dc = $vtune" "ac lin 1 $f $f" \
                {*}[print_port vg $f $i] "destroy all"
            lappend names {*}[port_names $i]
            incr i
        }
    }
    lappend lines .endc .end
    set values [cached varactor $corner \
        [list w $w l $l nf $nf vgate_list $vgate_list vtune_list $vtune_list f $f] \
        $names [join $lines \n] $options]

    set result {}
    set i 0
    foreach vgate $vgate_list {
        foreach vtune $vtune_list {
            lappend result [dict create vgate $vgate vtune $vtune \
                c [dict get $values c_ser_$i] r [dict get $values r_ser_$i] \
                c_par [dict get $values c_par_$i] g_par [dict get $values g_par_$i]]
            incr i
        }
    }
    return $result
}

# Varactor at one gate voltage over a list of tuning voltages
proc hopcoil::characterise::varactor {corner w l nf vgate vtune_list f args} {
    set vgate [number varactor vgate $vgate]
    return [lmap entry [varactor_grid $corner $w $l $nf [list $vgate] $vtune_list $f {*}$args] {
        dict remove $entry vgate
    }]
}

# Resistance of a poly resistor from a small DC current
proc hopcoil::characterise::resistor {corner model w l args} {
    variable resistors
    set who resistor
    set options [options $who $args]
    set corner [corner $who $corner $options]
    if {$model ni $resistors} {
        fail "$who: model '$model' is not one of [join $resistors {, }]"
    }
    set w [number $who w $w positive]
    set l [number $who l $l positive]
    set lines [list \
        "Xr a 0 0 sky130_fd_pr__$model w=$w l=$l" \
        "ir 0 a dc 1u" \
        .control "set num_threads=1" "set numdgt=12" \
        op "let r = v(a) / 1u" "print r" \
        .endc .end]
    set values [cached resistor $corner [list model $model w $w l $l] r [join $lines \n] $options]
    return [dict create r [dict get $values r]]
}

# Admittance at one port of a netlist snippet, as C and G in parallel
proc hopcoil::characterise::admittance {corner netlist_text port dc f args} {
    set who admittance
    set options [options $who $args]
    set corner [corner $who $corner $options]
    if {![regexp {^[\w.]+$} $port] || $port eq "0"} {
        fail "$who: port '$port' is not a node name"
    }
    set dc [number $who dc $dc]
    set f [number $who f $f positive]
    if {[regexp -nocase -line {^\s*\.(control|end|endc)\M} $netlist_text]} {
        fail "$who: the netlist must hold no .control, .endc or .end card"
    }
    set lines [list $netlist_text "vport_hopcoil $port 0 dc $dc ac 1" \
        .control "set num_threads=1" "set numdgt=12" \
        "ac lin 1 $f $f" {*}[print_port vport_hopcoil $f 0] \
        .endc .end]
    set values [cached admittance $corner [list netlist $netlist_text port $port dc $dc f $f] \
        [port_names 0] [join $lines \n] $options]
    return [dict create c_par [dict get $values c_par_0] g_par [dict get $values g_par_0]]
}
