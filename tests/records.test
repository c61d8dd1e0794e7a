package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tb model_records.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the Icarus bench prints held outputs to 1 uV, so a gain error read from
# them is good to about 0.003 %
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc to_digits {values digits} {
    lmap value $values {format %.${digits}f $value}
}

# a sweep of y = (1 + gain) w x / 7 + offset, with a chopped term that
# alternates from step to step and the same sign at both ends
proc sweep_points {w gain offset chopped} {
    set points {}
    for {set s 0} {$s < 21} {incr s} {
        set x [expr {-0.3 + 0.03 * $s}]
        set sign [expr {$s % 2 ? -1 : 1}]
        lappend points $x [expr {(1.0 + $gain) * $w * $x / 7.0 + $offset + $sign * $chopped}]
    }
    return $points
}

# parameters of the model bench

test parameters-known-answer {printed figures become plusargs in the model's units} -body {
    set result [records::parameters [read_text $cases/records_runs/model-ss_cold/spec/model/ss_cold/command.log]]
    list [dict keys $result] [to_digits [dict values $result] 12]
} -result {{gain_error offset tau leak ota_offset comp_offset hold_charge} {-0.020000000000 0.001000000000 0.000000008000 0.001000000000 -0.000250000000 0.002000000000 0.000500000000}}

test parameters-bench-log {the parameters from a log of the model bench, its cycle table ahead of them} -body {
    to_digits [dict values [records::parameters [read_text $cases/records_model_bench.log]]] 12
} -result {-0.010922000000 0.000202000000 0.000000004640 -0.028433000000 0.000000000000 -0.001422000000 0.000182000000}

test parameters-last-printed {the last printed value of a figure counts} -body {
    set text "[read_text $cases/records_runs/model-tt/spec/model/tt/command.log]offset_mv = -2.5\n"
    expr {[dict get [records::parameters $text] offset] * 1000}
} -result -2.5

test parameters-missing {a run that printed no leak fails by name} -body {
    records::parameters [read_text $cases/records_missing/model-tt/spec/model/tt/command.log]
} -returnCodes error -match glob -result {*prints no leak_pct*}

test parameters-garbled {a figure that is not a number fails} -body {
    records::parameters [read_text $cases/records_garbled/model-tt/spec/model/tt/command.log]
} -returnCodes error -match glob -result {*tau_ns*is not a number: nan*}

test parameters-empty {an empty log fails} -body {
    records::parameters ""
} -returnCodes error -match glob -result {*prints no gain_error_pct*}

test corner-folder {a corner's parameters come from its run folder} -body {
    expr {[dict get [records::corner $cases/records_runs ff_hot] ota_offset] * 1000}
} -result 0.1

test corner-missing {a corner with no run folder fails by name} -body {
    records::corner $cases/records_missing ss_hot
} -returnCodes error -match glob -result {*no model run at ss_hot*}

# output of the Icarus runs

test run-output {held outputs, fire flags and the floor flag of each cycle} -body {
    records::run_output [read_text $cases/records_model_run.txt] 4
} -result {{0.000000 0.042857 0.128571 -1.100000} {0 0 1 0} 1}

test run-output-order {cycles out of order fail} -body {
    records::run_output [read_text $cases/records_model_run_order.txt] 3
} -returnCodes error -match glob -result {*out of order*}

test run-output-short {a run that printed fewer cycles than it was given fails} -body {
    records::run_output [read_text $cases/records_model_run.txt] 5
} -returnCodes error -match glob -result {*4 of 5 cycles*}

test run-output-garbled {a held output that is not a number fails} -body {
    records::run_output [read_text $cases/records_model_run_garbled.txt] 2
} -returnCodes error -match glob -result {*garbled*}

test run-output-error {an error line of the bench fails} -body {
    records::run_output "palmac_model_run: error: no +stimulus=FILE\n" 0
} -returnCodes error -match glob -result {*no +stimulus*}

# linearity of a sweep

test linearity-known-answer {gain error and INL of a sweep with a chopped term} -body {
    to_digits [records::linearity [sweep_points 2 -0.02 0.001 0.0004] [expr {2 / 7.0}]] 4
} -result {-2.0000 0.0800}

test linearity-negative-weight {a negative weight keeps the sign of the gain error} -body {
    to_digits [records::linearity [sweep_points -3 0.015 0.0 0.0] [expr {-3 / 7.0}]] 4
} -result {1.5000 0.0000}

test linearity-bow {a bow in the middle shows as INL, not as gain error} -body {
    set points {}
    for {set s 0} {$s < 21} {incr s} {
        set x [expr {-0.3 + 0.03 * $s}]
        lappend points $x [expr {$x / 7.0 + 0.01 * (1.0 - ($x / 0.3) ** 2)}]
    }
    to_digits [records::linearity $points [expr {1 / 7.0}]] 4
} -result {0.0000 1.0000}

test linearity-zero-weight {a zero weight has INL but no gain error} -body {
    lassign [records::linearity [sweep_points 0 0.0 0.002 0.0003] 0.0] gain inl
    list $gain [format %.4f $inl]
} -result {{} 0.0600}

test linearity-falling {a sweep that does not rise in x fails} -body {
    records::linearity {0.3 0.1 0.0 0.0 -0.3 -0.1} 0.1
} -returnCodes error -match glob -result {*does not rise*}

test linearity-garbled {a sweep with a garbled point fails} -body {
    records::linearity {-0.3 -0.1 0.0 abc 0.3 0.1} 0.1
} -returnCodes error -match glob -result {*garbled*}

test linearity-short {a sweep of two points fails} -body {
    records::linearity {-0.3 -0.1 0.3 0.1} 0.1
} -returnCodes error -match glob -result {*at least three*}

# worst of a figure

test worst-both-orders {the worst by magnitude is found in either order, with its label} -body {
    list [records::worst {a 1.5 b -2.5 c ""}] [records::worst {c "" b -2.5 a 1.5}]
} -result {{-2.5 b} {-2.5 b}}

test worst-none {only empty figures fail} -body {
    records::worst {a "" b ""}
} -returnCodes error -match glob -result {*no figure*}

test worst-garbled {a garbled figure fails} -body {
    records::worst {a 1.0 b x}
} -returnCodes error -match glob -result {*garbled figure at b*}

# fitted against ideal

test compare-known-answer {differing firings, the first of them and the largest signed sum difference} -body {
    set fitted {{0.0 0.1 0.35 0.02 0.5} {0 0 1 0 0}}
    set ideal {{0.0 0.1 0.30 0.32 0.4} {0 0 0 1 0}}
    set result [records::compare $fitted $ideal]
    list {*}[lrange $result 0 1] [format %.3f [lindex $result 2]] [lindex $result 3]
} -result {2 2 -0.300 3}

test compare-swapped {swapping the runs flips the sign of the difference, not the count} -body {
    set fitted {{0.0 0.1 0.35 0.02 0.5} {0 0 1 0 0}}
    set ideal {{0.0 0.1 0.30 0.32 0.4} {0 0 0 1 0}}
    set result [records::compare $ideal $fitted]
    list {*}[lrange $result 0 1] [format %.3f [lindex $result 2]] [lindex $result 3]
} -result {2 2 0.300 3}

test compare-equal {equal runs differ nowhere} -body {
    records::compare {{0.1 0.2} {0 1}} {{0.1 0.2} {0 1}}
} -result {0 {} 0.0 0}

test compare-lengths {runs of different lengths fail} -body {
    records::compare {{0.1 0.2} {0 1}} {{0.1} {0}}
} -returnCodes error -match glob -result {*differ in length*}

test compare-garbled {a garbled fire flag fails} -body {
    records::compare {{0.1 0.2} {0 x}} {{0.1 0.2} {0 1}}
} -returnCodes error -match glob -result {*garbled cycle 1*}

# stimuli

test linearity-pattern {every input over every weight, 21 steps from -0.3 to 0.3 V with the others at zero} -body {
    lassign [sweep::linearity_pattern] pattern sweeps
    set cycles [dict get $pattern cycles]
    set index [lsearch -exact [lmap {i w first} $sweeps {list $i $w}] {5 -3}]
    set first [lindex $sweeps [expr {3 * $index + 2}]]
    list [llength $cycles] [llength $sweeps] [dict get [lindex $cycles $first] inputs] \
        [dict get [lindex $cycles [expr {$first + 20}]] weights] [dict get [lindex $cycles [expr {$first + 20}]] inputs] \
        [lsort -unique [lmap cycle [lrange $cycles 4 end] {dict get $cycle window}]]
} -result {1180 168 {0 0 0 0 0 -0.3000 0 0} {0 0 0 0 0 -3 0 0} {0 0 0 0 0 0.3000 0 0} 1}

test fire-pattern-seeded {the random run is the same for the same seed and differs for another} -body {
    set a [dict get [sweep::fire_pattern 0.4 7] cycles]
    set b [dict get [sweep::fire_pattern 0.4 7] cycles]
    set c [dict get [sweep::fire_pattern 0.4 8] cycles]
    list [llength $a] [expr {$a eq $b}] [expr {$a eq $c}]
} -result {1264 1 0}

foreach threshold {0.1 0.8} {
    test fire-pattern-$threshold "at $threshold V the ideal column fires and times out and stays off the floor" -body {
        set pattern [sweep::fire_pattern $threshold 20261225]
        set fires 0
        set timeouts 0
        set lowest 0.0
        foreach row [lrange [pattern::expect $pattern] 5 end] {
            if {[dict get $row fire]} {
                incr fires
            } elseif {[dict get $row clear]} {
                incr timeouts
            }
            set lowest [expr {min($lowest, [dict get $row after])}]
        }
        set leads [lmap cycle [lrange [dict get $pattern cycles] 4 end] {dict get $cycle lead}]
        list [expr {$fires > 0}] [expr {$timeouts > 0}] [expr {$lowest > -1.03}] \
            [expr {[tcl::mathfunc::min {*}$leads] >= 1.0}] [expr {[tcl::mathfunc::max {*}$leads] <= 45.0}]
    } -result {1 1 1 1 1}
}

# the whole record on the test corners

test records-run {the records at four corners of known parameters, one of them ideal} -body {
    set work [makeDirectory records_work]
    set output [exec tclsh [file join $root tb model_records.tcl] $cases/records_runs $work]
    regexp -line {^tt +(\S+) +input \d weight [-+]\d +(\S+)} $output -> gain inl
    regexp -line {^ss_hot +(\S+) +input \d weight [-+]\d +(\S+)} $output -> hot_gain hot_inl
    set rows [regexp -all -line {^ss_hot +0\.[148] +\d+ +\d+ +0 +- +0\.00 } $output]
    list [within $gain -1.0067 0.003] [within $inl 0.1 0.0002] [within $hot_gain 0.0 0.003] [within $hot_inl 0.0 0.0002] $rows
} -cleanup {
    removeDirectory records_work
} -result {1 1 1 1 3}

test records-missing-parameter {a corner that printed no leak fails the whole record before any run} -body {
    set work [makeDirectory records_work]
    list [catch {exec tclsh [file join $root tb model_records.tcl] $cases/records_missing $work} message] \
        [string match "*prints no leak_pct*" $message] [glob -nocomplain -directory $work *]
} -cleanup {
    removeDirectory records_work
} -result {1 1 {}}

cleanupTests
