package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests wave.tcl]
source [file join $root tools plots.tcl]

proc run_plots {args} {
    global root
    set status [catch {exec tclsh [file join $root tools plots.tcl] {*}$args 2>@1} output]
    list $status $output
}

proc rounded {rows {digits 4}} {
    set result {}
    foreach row $rows {
        set values {}
        foreach value $row {
            lappend values [format %.${digits}f $value]
        }
        lappend result $values
    }
    return $result
}

# end-point line

test endpoint-known-answer {3 mV above the line y = 0.99 x + 2 mV at 0.1 V reads +0.3 %, the others 0} -body {
    set points {}
    foreach x {-0.1 0.0 0.1 0.2} {
        set y [expr {0.99 * $x + 0.002 + ($x == 0.1 ? 0.003 : 0.0)}]
        lappend points $x $y
    }
    lassign [plots::endpoint $points] rows worst slope
    list [format %.3f $worst] [format %.4f $slope] [lmap row $rows {expr {round(1000 * [lindex $row 2])}}]
} -result {0.300 0.9900 {0 0 300 0}}

test endpoint-worst-either-order {-4 mV outweighs +2 mV whichever comes first, and keeps its sign} -body {
    set first [lindex [plots::endpoint {0 0 1 1.002 2 1.996 3 3}] 1]
    set second [lindex [plots::endpoint {0 0 1 0.996 2 2.002 3 3}] 1]
    list [format %.3f $first] [format %.3f $second]
} -result {-0.400 -0.400}

test endpoint-not-a-number {a garbled value fails} -body {
    plots::endpoint {0 0 1 1.0x 2 2}
} -returnCodes error -match glob -result {*not a number: 1.0x}

test endpoint-too-short {two points are no sweep} -body {
    plots::endpoint {0 0 1 1}
} -returnCodes error -match glob -result {*at least three points}

test sweep-from-wave {the held outputs of an inl run are paired with their ideal sums} -body {
    set pattern $cases/inl.pattern
    set folder [file dirname [wave $pattern {0 0 -0.0642857 0.003 0.0642857} {0 0 0 0 0}]]
    set points [plots::sweep $folder $pattern]
    lassign [plots::endpoint $points] rows worst slope
    list [rounded $rows] [format %.3f $worst] [format %.3f $slope]
} -result {{{-0.1286 -0.0643 0.0000} {0.0000 0.0030 0.3000} {0.1286 0.0643 0.0000}} 0.300 0.500}

# mismatch spread

test spread-known-answer {three samples sorted with their shares, two within 2 %} -body {
    lassign [plots::spread {2.6 1.2 0.4} 2.0] rows within
    list [rounded $rows 3] $within
} -result {{{0.400 0.333} {1.200 0.667} {2.600 1.000}} 2}

test spread-either-order {the order of the samples does not change the spread} -body {
    list [plots::spread {0.4 2.6 1.2} 2.0] [plots::spread {2.6 1.2 0.4} 2.0]
} -match glob -result {{{{0.4 *} {1.2 *} {2.6 1.0}} 2} {{{0.4 *} {1.2 *} {2.6 1.0}} 2}}

test spread-at-limit {a sample exactly at the limit counts as within} -body {
    lindex [plots::spread {2.0 2.01} 2.0] 1
} -result 1

test spread-garbled {a sample error that is not a number fails} -body {
    plots::spread {1.2 nan} 2.0
} -returnCodes error -match glob -result {*not a number: nan}

test samples-of-a-run {sample folders are read in their order, 10 after 2} -body {
    set folders [plots::sample_runs [list $cases/plots_run] mc ss_hot]
    list [lmap folder $folders {file tail $folder}] [plots::samples $folders]
} -result {{ss_hot_sample_1 ss_hot_sample_2 ss_hot_sample_10} {2.6 0.4 1.2}}

test samples-garbled {a sample whose error does not read as a number fails} -body {
    plots::samples [plots::sample_runs [list $cases/plots_garbled] mc ss_cold]
} -returnCodes error -match glob -result {*has no error_pct figure}

test samples-missing-corner {a corner with no samples fails} -body {
    plots::sample_runs [list $cases/plots_run] mc ss_cold
} -returnCodes error -match glob -result {*no mc samples at ss_cold*}

test samples-second-run {samples are taken from a later run when the first has none} -body {
    llength [plots::sample_runs [list $cases/plots_garbled $cases/plots_run] mc ss_hot]
} -result 3

# thresholds

test decisions-known-answer {high, low and a level between them read 1, 0 and undecided} -body {
    set decisions [plots::decisions $cases/plots_run/spec/thresh/tt/run.log 1.8 12]
    list [lrange $decisions 0 3] [lindex $decisions 7] [llength $decisions]
} -result {{0 0 1 1} {} 12}

test judge-known-answer {a column that follows the common mode misses six cases, undecided counted wrong} -body {
    set decisions [plots::decisions $cases/plots_run/spec/thresh/tt/run.log 1.8 12]
    lassign [plots::judge $plots::thresh_cases $decisions] rows wrong
    list $wrong [lmap row $rows {lindex $row 4}]
} -result {6 {0 1 1 0 0 1 1 0 0 1 1 0}}

test judge-swapped {decisions of the other sign miss every case} -body {
    set right {1 0 1 0 1 0 1 0 1 0 1 0}
    set swapped {0 1 0 1 0 1 0 1 0 1 0 1}
    list [lindex [plots::judge $plots::thresh_cases $right] 1] [lindex [plots::judge $plots::thresh_cases $swapped] 1]
} -result {0 12}

test judge-count {fewer decisions than cases fail} -body {
    plots::judge $plots::thresh_cases {1 0 1}
} -returnCodes error -match glob -result {*3 decisions for 12 cases}

test decisions-garbled {a garbled decision line fails and is named} -body {
    plots::decisions $cases/plots_garbled/spec/thresh/tt/run.log 1.8 12
} -returnCodes error -match glob -result {*no decision d7}

test decisions-missing {a decision that is not in the log fails} -body {
    plots::decisions $cases/plots_run/spec/thresh/tt/run.log 1.8 13
} -returnCodes error -match glob -result {*no decision d13}

# settling trace

test trace-known-answer {a step of tau 5 ns settles in 34.5 ns and is traced on an even grid} -body {
    set lines {}
    for {set step 0} {$step <= 6000} {incr step} {
        set time [expr {(180.0 + $step * 0.05) * 1e-9}]
        set after [expr {$time - 200e-9}]
        set phi2 [expr {$after >= 0 ? 1.6 : 0.0}]
        set vout [expr {$after < 0 ? 0.2 : 0.2 - 0.5 * (1 - exp(-$after / 5e-9))}]
        set t [format %.6e $time]
        lappend lines [format "%s %.9f %s 0 %s 0 %s %.3f %s 1.6" $t $vout $t $t $t $phi2 $t]
    }
    set rows [cycles::read_wave [makeFile [join $lines \n] wave.txt]]
    lassign [plots::step_trace $rows 190e-9 470e-9 200] trace settle size
    list [llength $trace] [format %.1f $settle] [format %.3f $size] \
        [format %.2f [lindex $trace 0 2]] [format %.4f [lindex $trace end 2]] [format %.1f [lindex $trace end 0]]
} -result {201 34.5 -0.500 100.00 0.0000 270.0}

# run folders

test origin {the array's origin is read from the cells of the run} -body {
    list [plots::origin $cases/plots_run/spec/mc/ss_hot_sample_1] [plots::origin $cases/plots_run/spec/thresh/tt]
} -result {{extracted array} schematics}

test origin-unknown {cells that do not say how they were taken fail} -body {
    plots::origin [file dirname [makeFile ".subckt palmac_array a\n.ends" cells.spice]]
} -returnCodes error -match glob -result {*does not say how its cells were taken}

test conditions {the corner is named from the folder, the supply and temperature from the deck} -body {
    plots::conditions $cases/plots_run/spec/mc/ss_hot_sample_2
} -result {ss_hot (1.6 V, 85 C)}

test missing-run {a run folder that does not exist fails with its name} -body {
    lassign [run_plots [file join $root doc] $cases/none] status output
    list $status [string match "*no run folder*none*" $output]
} -result {1 1}

test missing-bench {a run without the inl bench fails before anything is drawn} -body {
    lassign [run_plots [file join $root doc] $cases/plots_run] status output
    list $status [string match "*no inl run at tt*" $output]
} -result {1 1}

test missing-out {an output folder that does not exist fails} -body {
    lassign [run_plots $cases/nowhere $cases/plots_run] status output
    list $status [string match "*no folder*nowhere*" $output]
} -result {1 1}

test make-plots-missing-run {make plots fails on a run folder that does not exist} -body {
    set status [catch {exec make -s -C $root plots RUNS=$cases/none 2>@1} output]
    list $status [string match "*no run folder*" $output]
} -result {1 1}

cleanupTests
