# Bad input: options that the paper's study listed and then ignored
source [file join [file dirname [file normalize [info script]]] common.tcl]

lassign [hopcoil_run paper -help] status listing
puts "input_paper_options: paper -help exit $status"

foreach option {kit turns segments width space square} {
    test input-paper-option-$option "paper neither lists nor takes -$option" -body {
        lassign [hopcoil_run paper -$option 1] taken output
        list [regexp -line "^\\s+-$option\\s" $listing] [expr {$taken != 0}] [string match "*unknown option '-$option'*" $output]
    } -result {0 1 1}
}

test input-paper-help "paper -help exits 0 and lists the options it uses" -body {
    list $status [regexp -line {^\s+-fixed-width\s} $listing] [regexp -line {^\s+-free-max-width\s} $listing]
} -result {0 1 1}

cleanupTests
