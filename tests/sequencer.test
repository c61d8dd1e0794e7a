package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

test sequencer-bench {the Icarus bench of the sequencer, reset test included, has no failure} -body {
    set vvp [file join $root build palmac_seq_tb.vvp]
    if {![file exists $vvp]} {
        error "no $vvp: run make build/palmac_seq_tb.vvp"
    }
    set output [exec vvp -n $vvp]
    if {![regexp -line {^seq failures = (\d+)$} $output -> failures]} {
        error "the bench printed no failure count"
    }
    set failures
} -result 0

test cosim-unknown-edge {a seqclk edge through the bridge's unknown band clocks the co-simulated sequencer once} -body {
    set vvp [file join $root build palmac_seq_cosim_tb.vvp]
    if {![file exists $vvp]} {
        error "no $vvp: run make build/palmac_seq_cosim_tb.vvp"
    }
    set output [exec vvp -n $vvp]
    if {![regexp -line {^cosim failures = (\d+)$} $output -> failures]} {
        error "the bench printed no failure count"
    }
    set failures
} -result 0

test model-bench {the self-checking bench around the model has no failure} -body {
    set vvp [file join $root build palmac_model_tb.vvp]
    if {![file exists $vvp]} {
        error "no $vvp: run make build/palmac_model_tb.vvp"
    }
    set output [exec vvp -n $vvp]
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        error "the bench printed no failure count"
    }
    set failures
} -result 0

cleanupTests
