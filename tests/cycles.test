package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc post {args} {
    global root
    set status [catch {exec tclsh [file join $root tools cycles.tcl] {*}$args 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "none"
    }
    return $value
}

test dot-known-answer {errors of +3 mV and +12 mV give the larger, 1.2 %} -body {
    lassign [post dot $cases/two.pattern $cases/two_small.log] status output
    list $status [format %.3f [figure $output error_pct]]
} -result {0 1.200}

test dot-worst-either-order {the worse cycle is found when it comes first} -body {
    lassign [post dot $cases/two.pattern $cases/two_swapped.log] status output
    list $status [format %.3f [figure $output error_pct]]
} -result {0 1.200}

test dot-sign {an output of the wrong sign is a full error} -body {
    set log [makeFile "cycle 0 vout 0 fire 0\ncycle 1 vout 0 fire 0\ncycle 2 vout -0.128571 fire 0\ncycle 3 vout -0.257143 fire 0\n" sign.log]
    lassign [post dot $cases/two.pattern $log] status output
    list $status [format %.2f [figure $output error_pct]]
} -result {0 25.71}

test mc-meets {meets is 1 within 2 % and 0 beyond} -body {
    lassign [post mc $cases/two.pattern $cases/two_small.log] status output
    set within [figure $output meets]
    set log [makeFile "cycle 0 vout 0 fire 0\ncycle 1 vout 0 fire 0\ncycle 2 vout 0.1536 fire 0\ncycle 3 vout -0.257143 fire 0\n" far.log]
    lassign [post mc $cases/two.pattern $log] status output
    list $within [figure $output meets] [format %.2f [figure $output error_pct]]
} -result {1 0 2.50}

test missing-cycle {a log that stops early fails} -body {
    lassign [post dot $cases/two.pattern $cases/two_missing.log] status output
    list $status [string match "*no line for cycle 3*" $output]
} -result {1 1}

test garbled-value {a value that is no number fails} -body {
    lassign [post dot $cases/two.pattern $cases/two_garbled.log] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test missing-log {a log that does not exist fails} -body {
    lassign [post dot $cases/two.pattern $cases/none.log] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test fires-right {firings where the rule puts them count no wrong cycle} -body {
    lassign [post fires $cases/fires.pattern $cases/fires_right.log] status output
    list $status [figure $output wrong_fires]
} -result {0 0}

test fires-late {a firing one cycle late is two wrong cycles} -body {
    lassign [post fires $cases/fires.pattern $cases/fires_late.log] status output
    list $status [figure $output wrong_fires]
} -result {0 2}

test leak {four idle cycles that lose 1 % each} -body {
    lassign [post fires $cases/hold.pattern $cases/hold.log] status output
    list $status [format %.3f [figure $output leak_pct]]
} -result {0 1.000}

test inl-bow {3 mV off the end-point line in the middle} -body {
    lassign [post inl $cases/inl.pattern $cases/inl_bow.log] status output
    list $status [format %.3f [figure $output inl_pct]] [format %.3f [figure $output gain]]
} -result {0 0.300 0.500}

test inl-sign {a bow of the other sign reads the same size} -body {
    lassign [post inl $cases/inl.pattern $cases/inl_flat.log] status output
    list $status [format %.3f [figure $output inl_pct]]
} -result {0 0.600}

test bad-weight {a weight beyond 3 fails} -body {
    lassign [post dot $cases/bad_weight.pattern $cases/two_small.log] status output
    list $status [string match "*not in -3..3*" $output]
} -result {1 1}

test no-threshold {a pattern with no threshold fails} -body {
    lassign [post dot $cases/no_threshold.pattern $cases/two_small.log] status output
    list $status [string match "*no threshold*" $output]
} -result {1 1}

test nan-input {a pattern input that is no finite number fails} -body {
    set pattern [makeFile "title {t}\nthreshold 0.4\nwindow 1\ncycle {3 0 0 0 0 0 0 0} {nan 0 0 0 0 0 0 0}\n" nan.pattern]
    lassign [post dot $pattern $cases/two_small.log] status output
    list $status [string match "*input nan*" $output]
} -result {1 1}

test unknown-mode {an unknown mode fails} -body {
    lassign [post spread $cases/two.pattern $cases/two_small.log] status output
    set status
} -result 1

cleanupTests
