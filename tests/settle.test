package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pattern [file join $root benches patterns settle.pattern]

proc run_settle {args} {
    global root
    set status [catch {exec tclsh [file join $root tools settle.tcl] {*}$args 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {return none}
    return $value
}

# phi2 rises at 552 ns of the step cycle, which runs from 500 to 600 ns;
# the shape gives vout at a time after that edge
proc waveform {shape {size 1.0}} {
    set lines {}
    for {set step 0} {$step <= 2400} {incr step} {
        set time [expr {(480.0 + $step * 0.05) * 1e-9}]
        set after [expr {$time - 552e-9}]
        set phi2 [expr {$after >= 0 ? 1.8 : 0.0}]
        set vout [expr {$after < 0 ? 0.0 : $size * [apply $shape $after]}]
        lappend lines [format "%.6e %.9f %.6e %.3f %.6e 1.8" $time $vout $time $phi2 $time]
    }
    makeFile [join $lines \n] wave.txt
}

# the window ends 47 ns after the edge, where 8e-5 of the step remains, so
# the band about that value is left at 5 ns ln(926) rather than ln(1000)
test exponential {tau 5 ns settles to 0.1 % in 34.1 ns} -body {
    set data [waveform {t {expr {1 - exp(-$t / 5e-9)}}}]
    lassign [run_settle $pattern $data] status output
    list $status [format %.1f [figure $output settle_ns]]
} -result {0 34.1}

test negative-step {a step of the other sign settles the same} -body {
    set data [waveform {t {expr {1 - exp(-$t / 5e-9)}}} -1.0]
    lassign [run_settle $pattern $data] status output
    list $status [format %.1f [figure $output settle_ns]] [format %.2f [figure $output step_v]]
} -result {0 34.1 -1.00}

test late-excursion {a late small excursion outside the band counts, not the early large one} -body {
    set data [waveform {t {expr {($t < 10e-9 ? 0.5 : 1.0) + ($t > 20e-9 && $t < 21e-9 ? 0.002 : 0.0)}}}]
    lassign [run_settle $pattern $data] status output
    list $status [format %.0f [figure $output settle_ns]]
} -result {0 21}

test no-edge {a record in which phi2 never rises fails} -body {
    set lines {}
    for {set step 0} {$step < 100} {incr step} {
        set time [expr {(500.0 + $step) * 1e-9}]
        lappend lines "$time 0.5 $time 0 $time 1.8"
    }
    lassign [run_settle $pattern [makeFile [join $lines \n] flat.txt]] status output
    list $status [string match "*does not rise*" $output]
} -result {1 1}

test garbled {a line with a missing column fails} -body {
    set data [waveform {t {expr {1.0}}}]
    set channel [open $data a]
    puts $channel "5.5e-07 0.5 5.5e-07"
    close $channel
    lassign [run_settle $pattern $data] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test missing {a missing record fails} -body {
    lassign [run_settle $pattern [file join [temporaryDirectory] none.txt]] status output
    set status
} -result 1

cleanupTests
