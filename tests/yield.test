package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc yield {args} {
    global root
    set status [catch {exec tclsh [file join $root tools yield.tcl] {*}$args 2>@1} output]
    list $status $output
}

test two-of-three {a missed sample is counted out and named} -body {
    lassign [yield $cases/mc_runs 3] status output
    list $status [lindex [split $output \n] end] [string match "*ss_cold_sample_2*MISSED*" $output]
} -result {0 {2 of 3 samples met the 2 % error limit} 1}

test sample-figures {each sample shows its threshold misses and its output after the chop pair} -body {
    lassign [yield $cases/mc_runs 3] status output
    list [regexp {ss_cold_sample_2 +error 2.6 % +MISSED +threshold misses 2 +after a chop pair -3.500 mV} $output] \
         [regexp {ss_cold_sample_3 +error 0.4 % +met +threshold misses - } $output]
} -result {1 1}

test wrong-count {fewer sample runs than asked for fails} -body {
    lassign [yield $cases/mc_runs 30] status output
    list $status [string match "*3 sample runs*30 expected*" $output]
} -result {1 1}

test no-figure {a sample with no meets figure fails} -body {
    lassign [yield $cases/mc_broken 2] status output
    list $status [string match "*no meets figure*" $output]
} -result {1 1}

test no-folder {a missing folder fails} -body {
    lassign [yield $cases/none 3] status output
    set status
} -result 1

cleanupTests
