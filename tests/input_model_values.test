# Bad input: substrate scale and temperature of the model
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch input_model_values]
set sizes [file join $work sizes.tcl]
hopcoil::sizes::write $sizes "tests/input_model_values.test" \
    [dict create spiral [dict create N 4 Z 16 L1 230 L2 230 w 13.6 s 1.6 freq 2.4e9]]

# Run the model with one bad value and return whether it failed naming the option and value
proc refused {option value} {
    lassign [hopcoil_run model -sizes $::sizes $option $value] status output
    puts "model $option $value: exit $status: [lindex [split $output \n] 0]"
    list [expr {$status != 0}] [string match "*$option*" $output] [string match "*'$value'*" $output] \
        [string match "*while executing*" $output]
}

test input-model-gsub-negative "a negative substrate scale is refused" -body {
    refused -gsub-scale -1
} -result {1 1 1 0}
test input-model-gsub-zero "a zero substrate scale is refused" -body {
    refused -gsub-scale 0
} -result {1 1 1 0}
test input-model-temp-cold "a temperature below absolute zero is refused" -body {
    refused -temp -500
} -result {1 1 1 0}
test input-model-temp-word "a temperature that is a word is refused" -body {
    refused -temp hot
} -result {1 1 1 0}

# Accept a small scale and the coldest corner, and refuse a temperature where the metal fit fails
test input-model-inside "a small positive scale at -40 C is taken" -body {
    lassign [hopcoil_run model -sizes $sizes -gsub-scale 1e-3 -temp -40] status output
    list $status [regexp {q = [0-9.]+} $output]
} -result {0 1}
test input-model-temp-fit "a temperature above absolute zero where the metal fit turns negative is refused" -body {
    lassign [hopcoil_run model -sizes $sizes -temp -273] status output
    puts "model -temp -273: exit $status: $output"
    list [expr {$status != 0}] [string match "*resistivity*at -273 C*" $output] [string match "*while executing*" $output]
} -result {1 1 0}

cleanupTests
