package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc run_make {args} {
    global root
    set status [catch {exec make -s -C $root {*}$args 2>@1} output]
    list $status $output
}

test unknown-corner {a corner that does not exist is refused by name} -body {
    lassign [run_make check-corner CORNER=nokit] status output
    list $status [string match "*no corner 'nokit'*" $output]
} -result {1 1}

test process-corner {a bare process is taken as its corner} -body {
    lassign [run_make check-corner CORNER=ss] status output
    set status
} -result 0

test draw-writes-gds {make draw writes the array's GDS from the layout script} -body {
    lassign [run_make draw] status output
    list $status [file size [file join $root build layout palmac_array.gds]]
} -match glob -result {0 [1-9]*}

test sweep-model-missing {make sweep-model stops on a corner whose run printed no parameter} -body {
    lassign [run_make sweep-model MODEL_RUNS=tests/cases/records_missing] status output
    list $status [string match "*prints no leak_pct*" $output]
} -result {1 1}

test model-unknown-corner {make model refuses a corner that does not exist before it simulates} -body {
    lassign [run_make model CORNER=nokit] status output
    list $status [string match "*no corner 'nokit'*" $output]
} -result {1 1}

cleanupTests
