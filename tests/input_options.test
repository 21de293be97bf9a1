# Bad input: unknown options, options without a value and -help on every command
source [file join [file dirname [file normalize [info script]]] common.tcl]

set commands {spiral paper model netlist stack check-layout tank cosim-flags}

# Name an option of each command that takes a value
set valued {spiral -out paper -table model -sizes netlist -sizes stack -kit check-layout -gds tank -sizes cosim-flags -settings}

foreach command $commands {
    test input-options-unknown-$command "$command names an unknown option" -body {
        lassign [hopcoil_run $command -frobnicate 3] status output
        list [expr {$status != 0}] [string match "*hopcoil $command: unknown option '-frobnicate'*" $output]
    } -result {1 1}

    test input-options-no-value-$command "$command names an option without a value" -body {
        set option [dict get $valued $command]
        lassign [hopcoil_run $command $option] status output
        list [expr {$status != 0}] [string match "*hopcoil $command: option $option needs a value*" $output]
    } -result {1 1}

    test input-options-help-$command "$command -help exits 0 with one hopcoil in its header" -body {
        set status [catch {exec [file join $::root bin hopcoil] $command -help} output]
        list $status [string match "usage: hopcoil $command *" $output] [string match "*hopcoil hopcoil*" $output]
    } -result {0 1 0}
}

test input-options-unknown-command "an unknown command is named" -body {
    lassign [hopcoil_run frobnicate] status output
    list [expr {$status != 0}] [string match "*unknown command 'frobnicate'*" $output]
} -result {1 1}

test input-options-stray-word "a word without an option is named" -body {
    lassign [hopcoil_run model stray] status output
    list [expr {$status != 0}] [string match "*unexpected argument 'stray'*" $output]
} -result {1 1}

test input-options-value-is-option "an option followed by another option is missing its value" -body {
    lassign [hopcoil_run model -sizes -temp 30] status output
    list [expr {$status != 0}] [string match "*option -sizes needs a value*" $output]
} -result {1 1}

cleanupTests
