# Crossing runs and their table

source [file join [file dirname [file normalize [info script]]] common.tcl]

set folder [scratch crossings]
set script [file join $root signoff crossings.py]
set relative [file join build tests crossings]

# Write one scratch file
proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a configuration with two crossings over a base with one row of each kind
write [file join $folder base.toml] {kind = "analog"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[bench]]
name = "model"
cell = "hopcoil_spiral"
command = "true"
[[bench]]
name = "startup"
cell = "hopcoil_vco"
command = "true"
[[bench]]
name = "tune"
cell = "hopcoil_vco"
command = "true"
[[bench]]
name = "cal"
cell = "hopcoil_vco"
command = "true"
[[spec]]
name = "band_low"
figure = "tune.f_low_ghz"
max = 2.30
unit = "GHz"
[[spec]]
name = "stress"
figure = "tune.stress_max_v"
max = 1.95
unit = "V"
[[spec]]
name = "gm_rp"
figure = "startup.gm_rp"
min = 2
[[spec]]
name = "spiral_q"
figure = "model.q"
min = 6
stretch = true
[[spec]]
name = "typical_only"
figure = "tune.f_low_ghz"
max = 9
corners = ["tt"]
[[spec]]
name = "mismatch"
figure = "startup.gm_rp"
min = 1
samples = 30
[[spec]]
name = "cal_error"
figure = "cal.error_pct"
max = 1.5
}
set crossings {
[[corner]]
name = "ss_low_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "low"
cap = "low"
[[corner]]
name = "ff_high_hot"
process = "ff"
vdd = 1.8
temp = 125
res = "high"
cap = "high"
}
write [file join $folder config.toml] "include = \"$relative/base.toml\"\n$crossings"

# Write a stand-in for signoff sim
#
# It logs each call with its start and end, sleeps so that runs overlap,
# and writes the files and lines that signoff sim leaves for one run.
write [file join $folder bin signoff] [string map [list @LOG@ [file join $folder calls.txt]] {#!/usr/bin/env python3
import os, sys, time, tomllib
from pathlib import Path
args = sys.argv[1:]
config, bench = args[1], args[2]
corner_name = args[args.index("--corner") + 1]
out = Path(args[args.index("--out") + 1])
with open("@LOG@", "a") as log:
    log.write(f"start {time.time()} {corner_name} {bench} omp={os.environ.get('OMP_NUM_THREADS')} {' '.join(args)}\n")
corner = next(c for c in tomllib.loads(Path(config).read_text())["corner"] if c["name"] == corner_name)
run = out / "spec" / bench / corner_name
run.mkdir(parents=True)
(run / "cells.spice").write_text(".subckt hopcoil_vco a b\nX1 outn outp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 w=3 l=0.15\n.ends\n")
said = f"spiral model at 2.4 GHz, res {corner['res']}, cap {corner['cap']}, {corner['temp']} C: Ls 7 nH\n"
figures = {"tune": "f_low_ghz = 2.2\nstress_max_v = 1.9\nidd_ma = 3\n", "startup": "gm_rp = 3.5\n", "model": "q = 5.4\n"}
rows = {"tune": [f"row band_low, met: 2.2 GHz (at most 2.3) at {corner_name}",
                 f"row stress, met: 1.9 V (at most 1.95) at {corner_name}",
                 f"row typical_only, met: 2.2 GHz (at most 9) at {corner_name}"],
        "startup": [f"row gm_rp, met: 3.5 (at least 2) at {corner_name}"],
        "model": [f"row spiral_q, missed: 5.4 (at least 6) at {corner_name}"]}
extra = "stress_max_v is set by VGS of xdut.x1\n" if bench == "tune" else ""
if bench == "model":
    said = f"model of the drawn spiral: N = 5, at res={corner['res']} cap={corner['cap']} temp={corner['temp']}\n"
(run / "command.log").write_text(said + extra + figures[bench])
time.sleep(0.3)
print(f"{bench} {corner_name}: figures")
print("\n".join(rows[bench]))
print(f"Not a sign-off. Extracted netlists; runs in {out}/spec")
with open("@LOG@", "a") as log:
    log.write(f"end {time.time()} {corner_name} {bench}\n")
}]
file attributes [file join $folder bin signoff] -permissions 0755

# Run the script with the stand-in first on PATH
proc crossings {args} {
    set status [catch {exec env PATH=[file join $::folder bin]:$::env(PATH) python3 $::script \
        --config [file join $::relative config.toml] {*}$args 2>@1} output]
    return [list $status $output]
}

# Find the most runs that overlapped in the call log
proc overlap {} {
    set events {}
    foreach line [split [string trim [slurp [file join $::folder calls.txt]]] \n] {
        lappend events [list [lindex $line 1] [expr {[lindex $line 0] eq "start" ? 1 : -1}]]
    }
    set running 0
    set most 0
    foreach event [lsort -real -index 0 $events] {
        incr running [lindex $event 1]
        set most [expr {max($most, $running)}]
    }
    return $most
}

# Copy the good runs into a folder of their own for one case
proc case {name} {
    set target [file join $::folder cases $name]
    file delete -force $target
    file mkdir [file dirname $target]
    file copy [file join $::folder good] $target
    return $target
}

proc table {out} {
    return [slurp [file join $out table.txt]]
}

puts "crossings: running the script with a stand-in signoff, 2 at a time"
file delete [file join $folder calls.txt]
set good [file join $folder good]
lassign [crossings --out $good] good_status good_output
puts $good_output

test crossings-run-good {six runs with a stand-in signoff end well} -body {
    set good_status
} -result 0

test crossings-run-parallel {at most two runs overlap, and two do} -body {
    overlap
} -result 2

test crossings-run-arguments {every run is one core, one thread and no samples} -body {
    set bad {}
    foreach line [split [string trim [slurp [file join $folder calls.txt]]] \n] {
        if {[lindex $line 0] eq "start" && (![string match "* omp=1 sim *" $line]
                || ![string match "*--samples 0 -j 1 --out *" $line])} {
            lappend bad $line
        }
    }
    list [llength [regexp -all -inline {start } [slurp [file join $folder calls.txt]]]] $bad
} -result {6 {}}

test crossings-run-commit {the table names the commit it ran on} -body {
    set head [exec git -C $root rev-parse HEAD]
    expr {[string first "commit $head, with" [table $good]] >= 0}
} -result 1

test crossings-table-rows {each crossing gets its rows, a typical-only one too, and no swept or sampled one} -body {
    set found {}
    foreach line [split [table $good] \n] {
        if {[regexp {^(ss_low_cold|ff_high_hot)\s+(tune|startup|model)\s+} $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    join $found \n
} -result [join {
    {ss_low_cold tune f_low_ghz 2.2 GHz band_low at most 2.3 met}
    {ss_low_cold tune stress_max_v 1.9 V stress at most 1.95 met}
    {ss_low_cold tune f_low_ghz 2.2 typical_only at most 9 met}
    {ss_low_cold startup gm_rp 3.5 gm_rp at least 2 met}
    {ss_low_cold model q 5.4 spiral_q at least 6 missed (stretch)}
    {ff_high_hot tune f_low_ghz 2.2 GHz band_low at most 2.3 met}
    {ff_high_hot tune stress_max_v 1.9 V stress at most 1.95 met}
    {ff_high_hot tune f_low_ghz 2.2 typical_only at most 9 met}
    {ff_high_hot startup gm_rp 3.5 gm_rp at least 2 met}
    {ff_high_hot model q 5.4 spiral_q at least 6 missed (stretch)}
    {ss_low_cold tune stress_max_v is set by VGS of xdut.x1 (outn outp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15)}
    {ff_high_hot tune stress_max_v is set by VGS of xdut.x1 (outn outp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15)}
} \n]

test crossings-table-models {each crossing names the passives its benches took} -body {
    set found {}
    foreach line [split [table $good] \n] {
        if {[string match "*spiral res*" $line]} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    join $found \n
} -result [join {
    {ss_low_cold ss low low -40 1.8 spiral res low, cap low}
    {ff_high_hot ff high high 125 1.8 spiral res high, cap high}
} \n]

test crossings-table-figures {every printed figure is kept} -body {
    llength [split [string trim [slurp [file join $good figures.txt]]] \n]
} -result 10

test crossings-jobs-one {one job at a time never overlaps} -body {
    file delete [file join $folder calls.txt]
    lassign [crossings --out [file join $folder serial] --jobs 1] status output
    list $status [overlap]
} -result {0 1}

test crossings-jobs-three {three jobs at a time are refused} -body {
    crossings --out [file join $folder three] --jobs 3
} -match glob -result {1 {*--jobs is 3; it must lie from 1 to 2*}}

# Change one file of a copy of the good runs and rebuild its table
proc altered {name path from to} {
    set out [case $name]
    set file [file join $out {*}$path]
    set text [slurp $file]
    if {[string first $from $text] < 0} {
        error "$file holds no '$from'"
    }
    write $file [string map [list $from $to] $text]
    return [crossings --out $out --table-only]
}

set tune_run {ss_low_cold tune spec tune ss_low_cold}
set tune_log {ss_low_cold tune.log}

test crossings-missed-binding {a missed binding row with exit status 1 is a result} -body {
    set out [case missed]
    write [file join $out ss_low_cold tune.log] [string map {"stress, met: 1.9" "stress, missed: 1.96"} \
        [slurp [file join $out ss_low_cold tune.log]]]
    write [file join $out {*}$tune_run command.log] [string map {"stress_max_v = 1.9" "stress_max_v = 1.96"} \
        [slurp [file join $out {*}$tune_run command.log]]]
    write [file join $out run.txt] [string map {"status ss_low_cold tune = 0" "status ss_low_cold tune = 1"} \
        [slurp [file join $out run.txt]]]
    lassign [crossings --out $out --table-only] status output
    list $status [regexp {3 of 10 rows missed\n  stress at ss_low_cold: 1.96 V against at most 1.95\n  spiral_q at ss_low_cold: 5.4 against at least 6\n} $output]
} -result {0 1}

test crossings-exit-unexplained {exit status 1 with every binding row met is a problem} -body {
    altered unexplained run.txt "status ss_low_cold tune = 0" "status ss_low_cold tune = 1"
} -match glob -result {1 {*tune at ss_low_cold: signoff ended with exit status 1*}}

test crossings-exit-stretch {exit status 1 with only a stretch row missed is a problem} -body {
    altered stretch run.txt "status ss_low_cold model = 0" "status ss_low_cold model = 1"
} -match glob -result {1 {*model at ss_low_cold: signoff ended with exit status 1*}}

test crossings-exit-two {exit status 2 is a problem even beside a missed row} -body {
    set out [case two]
    write [file join $out ss_low_cold tune.log] [string map {"stress, met: 1.9" "stress, missed: 1.96"} \
        [slurp [file join $out ss_low_cold tune.log]]]
    write [file join $out run.txt] [string map {"status ss_low_cold tune = 0" "status ss_low_cold tune = 2"} \
        [slurp [file join $out run.txt]]]
    crossings --out $out --table-only
} -match glob -result {1 {*tune at ss_low_cold: signoff ended with exit status 2*}}

test crossings-not-measured {a row that signoff could not measure is a problem} -body {
    altered unmeasured $tune_log "row stress, met: 1.9 V (at most 1.95)" "row stress, not measured: 1 of 1 runs gave no value: at ss_low_cold, the bench crashed"
} -match glob -result {1 {*stress_max_v*stress*at most 1.95*not measured*row stress not measured: 1 of 1 runs gave no value*}}

test crossings-no-verdict {a row that signoff did not judge is a problem} -body {
    altered silent $tune_log "row stress, met: 1.9 V (at most 1.95) at ss_low_cold\n" ""
} -match glob -result {1 {*signoff gave no verdict on row stress*}}

test crossings-extra-verdict {a row that the table does not expect is a problem} -body {
    altered extra $tune_log "row stress," "row mismatch, met: 3.5 (at least 1) at ss_low_cold\nrow stress,"
} -match glob -result {1 {*signoff judged rows mismatch, which this table does not expect*}}

test crossings-garbled-verdict {a garbled row line is a problem} -body {
    altered garbled_verdict $tune_log "row stress, met:" "row stress met"
} -match glob -result {1 {*signoff's line 'row stress met 1.9 V*' is garbled*}}

test crossings-twice-verdict {a row judged twice is a problem} -body {
    altered twice_verdict $tune_log "row stress," "row band_low, met: 2.2 GHz (at most 2.3) at ss_low_cold\nrow stress,"
} -match glob -result {1 {*signoff judged row band_low twice*}}

test crossings-no-figure {a judged row whose figure the bench did not print is a problem} -body {
    altered no_figure [concat $tune_run command.log] "stress_max_v = 1.9\n" ""
} -match glob -result {1 {*the bench printed no stress_max_v, yet signoff says met*}}

test crossings-garbled-figure {a figure that is not a number is a problem} -body {
    altered garbled_figure [concat $tune_run command.log] "stress_max_v = 1.9" "stress_max_v = 1.9V"
} -match glob -result {1 {*the figure line 'stress_max_v = 1.9V' holds no number*}}

test crossings-nan-figure {a figure that is not finite is a problem} -body {
    altered nan_figure [concat $tune_run command.log] "stress_max_v = 1.9" "stress_max_v = nan"
} -match glob -result {1 {*the figure line 'stress_max_v = nan' is not finite*}}

test crossings-twice-figure {a figure printed twice is a problem} -body {
    altered twice_figure [concat $tune_run command.log] "idd_ma = 3" "idd_ma = 3\nidd_ma = 3.1"
} -match glob -result {1 {*idd_ma is printed twice*}}

test crossings-no-log {a run without its bench log is a problem} -body {
    set out [case no_log]
    file delete [file join $out {*}$tune_run command.log]
    crossings --out $out --table-only
} -match glob -result {1 {*stress_max_v  *-  *no verdict*tune at ss_low_cold:*command.log*}}

test crossings-nom-passives {a bench that took nom passives at a low corner is a problem} -body {
    altered nom [concat $tune_run command.log] "res low, cap low" "res nom, cap nom"
} -match glob -result {1 {*the spiral model took res nom and cap nom, not low and low*}}

test crossings-high-cap {a bench that took high cap at a low corner is a problem} -body {
    altered high_cap [concat $tune_run command.log] "res low, cap low" "res low, cap high"
} -match glob -result {1 {*the spiral model took res low and cap high, not low and low*}}

test crossings-model-passives {the model bench's own wording is read too} -body {
    altered model_nom {ss_low_cold model spec model ss_low_cold command.log} "res=low cap=low" "res=nom cap=nom"
} -match glob -result {1 {*model at ss_low_cold:*took res nom and cap nom, not low and low*}}

test crossings-unsaid-passives {a bench that does not say its passives is a problem} -body {
    altered unsaid [concat $tune_run command.log] "res low, cap low" "passives unsaid"
} -match glob -result {1 {*does not say which res and cap the spiral model took*}}

test crossings-not-run {a run that the record lacks is a problem} -body {
    altered not_run run.txt "status ff_high_hot startup = 0\n" ""
} -match glob -result {1 {*startup at ff_high_hot was not run*}}

test crossings-garbled-record {a garbled record is refused} -body {
    altered garbled_record run.txt "seconds = " "seconds "
} -match glob -result {1 {*run.txt line 2 is garbled*}}

test crossings-no-record {a folder without a record is refused} -body {
    set out [case no_record]
    file delete [file join $out run.txt]
    crossings --out $out --table-only
} -match glob -result {1 {*run.txt is missing, so no run was recorded there*}}

# Run the script on a broken configuration
proc broken {name text} {
    write [file join $::folder $name.toml] $text
    set status [catch {exec python3 $::script --config [file join $::relative $name.toml] \
        --out [file join $::folder good] --table-only 2>@1} output]
    return [list $status $output]
}

test crossings-config-no-corner {a configuration that adds no corner is refused} -body {
    broken no_corner "include = \"$relative/base.toml\"\n"
} -match glob -result {1 {*adds no \[\[corner\]\] of its own*}}

test crossings-config-garbled {a configuration that is not TOML is refused} -body {
    broken garbled "include = \"$relative/base.toml\"\n\[\[corner\]\nname = \"x\"\n"
} -match glob -result {1 {*is not valid TOML*}}

test crossings-config-missing-include {a missing included file is refused} -body {
    broken missing_include "include = \"$relative/none.toml\"\n$crossings"
} -match glob -result {1 {*can't read*none.toml*}}

test crossings-config-corner-key {a crossing without its res is refused} -body {
    broken no_res "include = \"$relative/base.toml\"\n[string map {{res = "low"} {}} $crossings]"
} -match glob -result {1 {*corner ss_low_cold has no res*}}

test crossings-config-bench {a configuration without the tune bench is refused} -body {
    write [file join $folder no_tune_base.toml] [string map {{name = "tune"} {name = "tuned"}} [slurp [file join $folder base.toml]]]
    broken no_tune "include = \"$relative/no_tune_base.toml\"\n$crossings"
} -match glob -result {1 {*defines no bench tune*}}

test crossings-config-project {the project's crossings file holds the four crossings} -body {
    set status [catch {exec python3 -c {
import sys, tomllib
data = tomllib.load(open(sys.argv[1], "rb"))
for corner in data["corner"]:
    print(corner["name"], corner["process"], corner["res"], corner["cap"], corner["temp"], corner["vdd"])
} [file join $root signoff crossings.toml]} output]
    list $status $output
} -result [list 0 [join {
    {ss_lowrc_cold ss low low -40 1.8}
    {ss_lowrc_hot ss low low 125 1.8}
    {ff_highrc_cold ff high high -40 1.8}
    {ff_highrc_hot ff high high 125 1.8}
} \n]]

cleanupTests
