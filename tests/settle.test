package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pattern [file join $root tests cases settle.pattern]

proc run_settle {args} {
    global root
    set status [catch {exec tclsh [file join $root tools settle.tcl] {*}$args 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {return none}
    return $value
}

# the stretched step cycle runs from 200 to 700 ns, with phi2 high from 252
# to 702 ns, past the next clk rise, and a kick of 10 mV from 700 ns; the shape gives vout at a time after phi2 rises
proc waveform {shape {size 1.0}} {
    set lines {}
    for {set step 0} {$step <= 10800} {incr step} {
        set time [expr {(180.0 + $step * 0.05) * 1e-9}]
        set after [expr {$time - 252e-9}]
        set phi2 [expr {$after >= 0 && $time < 702e-9 ? 1.8 : 0.0}]
        set vout [expr {$after < 0 ? 0.0 : $size * [apply $shape $after] + ($time >= 700e-9 ? 0.01 : 0.0)}]
        set t [format %.6e $time]
        lappend lines [format "%s %.9f %s 0 %s 0 %s %.3f %s 1.8" $t $vout $t $t $t $phi2 $t]
    }
    makeFile [join $lines \n] wave.txt
}

test exponential {tau 5 ns settles to 0.1 % of its final value in 34.5 ns, the kick as phase 2 ends left out} -body {
    lassign [run_settle $pattern [waveform {t {expr {1 - exp(-$t / 5e-9)}}}]] status output
    list $status [format %.1f [figure $output settle_ns]]
} -result {0 34.5}

test negative-step {a step of the other sign settles the same} -body {
    lassign [run_settle $pattern [waveform {t {expr {1 - exp(-$t / 5e-9)}}} -1.0]] status output
    list $status [format %.1f [figure $output settle_ns]] [regexp {step +-1.0000 V} $output]
} -result {0 34.5 1}

test slow-tail {a 0.5 % doublet of 100 ns is judged against the final value, 100 ns ln(4.73) in} -body {
    set data [waveform {t {expr {1 - 0.995 * exp(-$t / 5e-9) - 0.005 * exp(-$t / 100e-9)}}}]
    lassign [run_settle $pattern $data] status output
    list $status [format %.0f [figure $output settle_ns]]
} -result {0 155}

test late-excursion {a late small excursion outside the band counts, not the early large one} -body {
    set data [waveform {t {expr {($t < 10e-9 ? 0.5 : 1.0) + ($t > 20e-9 && $t < 21e-9 ? 0.002 : 0.0)}}}]
    lassign [run_settle $pattern $data] status output
    list $status [format %.0f [figure $output settle_ns]]
} -result {0 21}

test settled-error {the settled value is printed against the ideal step} -body {
    lassign [run_settle $pattern [waveform {t {expr {1.0}}} 1.0185714]] status output
    list $status [regexp {settled error +-1.000 %} $output]
} -result {0 1}

test no-edge {a record in which phi2 never rises fails} -body {
    set lines {}
    for {set step 0} {$step < 700} {incr step} {
        set t [expr {(100.0 + $step) * 1e-9}]
        lappend lines "$t 0.5 $t 0 $t 0 $t 0 $t 1.8"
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

test no-stretch {a pattern with no stretched cycle fails} -body {
    set plain [makeFile "title {t}\nthreshold 0.8\nwindow 1\nreset 1\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0}\n" plain.pattern]
    lassign [run_settle $plain [waveform {t {expr {1.0}}}]] status output
    list $status [string match "*no stretched cycle*" $output]
} -result {1 1}

test missing {a missing record fails} -body {
    lassign [run_settle $pattern [file join [temporaryDirectory] none.txt]] status output
    set status
} -result 1

cleanupTests
