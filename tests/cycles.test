package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tests wave.tcl]

proc post {args} {
    global root
    set status [catch {exec tclsh [file join $root tools cycles.tcl] {*}$args 2>@1} output]
    list $status $output
}

set two $cases/two.pattern
set small {0.0 0.0 0.131571 -0.245143}
set none {0 0 0 0}

test dot-known-answer {errors of +3 mV and +12 mV give the larger, 1.2 %} -body {
    lassign [post dot $two [wave $two $small $none]] status output
    list $status [format %.3f [figure $output error_pct]]
} -result {0 1.200}

test dot-worst-either-order {the worse cycle is found when it comes first} -body {
    lassign [post dot $two [wave $two {0.0 0.0 0.140571 -0.254143} $none]] status output
    list $status [format %.3f [figure $output error_pct]]
} -result {0 1.200}

test dot-before-kick {the output is read before the strobe's kick, early or late} -body {
    set early [figure [lindex [post dot $two [wave $two $small $none delay 9.0 kick 0.06]] 1] error_pct]
    set late [figure [lindex [post dot $two [wave $two $small $none delay 14.1 kick -0.06]] 1] error_pct]
    list [format %.3f $early] [format %.3f $late]
} -result {1.200 1.200}

test dot-sign {an output of the wrong sign is a full error} -body {
    lassign [post dot $two [wave $two {0 0 -0.128571 -0.257143} $none]] status output
    list $status [format %.2f [figure $output error_pct]]
} -result {0 25.71}

test dot-line {a gain of 0.98 and 5 mV of offset are split out, with no residual} -body {
    set a [expr {0.98 * 0.9 / 7 + 0.005}]
    set b [expr {-0.98 * 1.8 / 7 + 0.005}]
    lassign [post dot $two [wave $two [list 0 0 $a $b] $none]] status output
    list $status [format %.3f [figure $output gain_error_pct]] [format %.3f [figure $output offset_mv]] \
        [format %.4f [figure $output residual_pct]]
} -result {0 -2.000 5.000 0.0000}

test mc-meets {meets is 1 within 2 % and 0 beyond} -body {
    set within [figure [lindex [post mc $two [wave $two $small $none]] 1] meets]
    lassign [post mc $two [wave $two {0 0 0.1536 -0.257143} $none]] status output
    list $within [figure $output meets] [format %.2f [figure $output error_pct]]
} -result {1 0 2.50}

test missing-strobe {an output with no strobe to read it fails} -body {
    lassign [post dot $two [wave $two $small $none strobes {0 0 1 0}]] status output
    list $status [string match "*no strobe in cycle 3*" $output]
} -result {1 1}

test short-record {a record that stops early fails} -body {
    lassign [post dot $two [wave $two [lrange $small 0 2] $none]] status output
    list $status [string match "*does not cover*" $output]
} -result {1 1}

test garbled-value {a value that is no number fails} -body {
    set data [wave $two $small $none]
    set channel [open $data a]
    puts $channel "4.5e-07 nan 4.5e-07 0 4.5e-07 0 4.5e-07 0 4.5e-07 1.8"
    close $channel
    lassign [post dot $two $data] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test missing-column {a line with a missing column fails} -body {
    set data [wave $two $small $none]
    set channel [open $data a]
    puts $channel "4.5e-07 0.1 4.5e-07 0"
    close $channel
    lassign [post dot $two $data] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test missing-wave {a record that does not exist fails} -body {
    lassign [post dot $two $cases/none.txt] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test fires-right {firings where the rule puts them count no wrong cycle} -body {
    set p $cases/fires.pattern
    lassign [post fires $p [wave $p {0 0 0.128 0.256 0.001 0} {0 0 0 1 0 0}]] status output
    list $status [figure $output wrong_fires] [figure $output threshold_misses]
} -result {0 0 0}

test fires-late {a firing one cycle late is two wrong cycles} -body {
    set p $cases/fires.pattern
    lassign [post fires $p [wave $p {0 0 0.128 0.256 0.256 0} {0 0 0 0 1 0}]] status output
    list $status [figure $output wrong_fires]
} -result {0 2}

test leak {four idle cycles that lose 1 % each} -body {
    set p $cases/hold.pattern
    lassign [post fires $p [wave $p {0 0 0.25 0.2475 0.245 0.2425 0.24 0.3686} {0 0 0 0 0 0 0 0}]] status output
    list $status [format %.3f [figure $output leak_pct]]
} -result {0 1.000}

test inl-bow {3 mV off the end-point line in the middle} -body {
    set p $cases/inl.pattern
    lassign [post inl $p [wave $p {0 0 -0.0642857 0.003 0.0642857} {0 0 0 0 0}]] status output
    list $status [format %.3f [figure $output inl_pct]] [format %.3f [figure $output gain]]
} -result {0 0.300 0.500}

test inl-sign {a bow of the other sign reads the same size} -body {
    set p $cases/inl.pattern
    lassign [post inl $p [wave $p {0 0 -0.0642857 -0.006 0.0642857} {0 0 0 0 0}]] status output
    list $status [format %.3f [figure $output inl_pct]]
} -result {0 0.600}

# near.pattern holds 0.12 and 0.08 V at a threshold of 0.1 V, then 0.42 and
# 0.38 V at 0.4 V
set near $cases/near.pattern

test threshold-right {decisions on the right side of each threshold miss nothing} -body {
    lassign [post dot $near [wave $near {0 0 0.12 0.08 0.42 0.38} {0 0 1 0 1 0}]] status output
    list $status [figure $output threshold_judged] [figure $output threshold_misses]
} -result {0 4 0}

test threshold-swapped {decisions swapped about a threshold are two misses} -body {
    lassign [post dot $near [wave $near {0 0 0.12 0.08 0.42 0.38} {0 0 1 0 0 1}]] status output
    list $status [figure $output threshold_misses]
} -result {0 2}

test threshold-margin {an output within 10 mV of its threshold is not judged} -body {
    lassign [post dot $near [wave $near {0 0 0.105 0.08 0.42 0.38} {0 0 0 0 1 0}]] status output
    list $status [figure $output threshold_judged] [figure $output threshold_misses]
} -result {0 3 0}

test threshold-of-next {the threshold that judges an output is the one set with it} -body {
    lassign [post dot $near [wave $near {0 0 0.12 0.08 0.2 0.38} {0 0 1 0 0 0}]] status output
    list $status [figure $output threshold_misses]
} -result {0 0}

test chop-output {the output after the chop pair is printed in mV} -body {
    set p $cases/chop.pattern
    lassign [post mc $p [wave $p {0 0 1.0286 0.0021 -0.0034} {0 0 1 0 0}]] status output
    list $status [figure $output chop_mv]
} -result {0 -3.400}

test drift-largest {the largest held output is found, of either sign and in either order} -body {
    set p $cases/idle.pattern
    set first [lindex [post drift $p [wave $p {0 0 0.001 -0.004 0.002} {0 0 0 0 0}]] 1]
    set second [lindex [post drift $p [wave $p {0 0 -0.004 0.001 0.002} {0 0 0 0 0}]] 1]
    list [figure $first drift_mv] [figure $first drift_signed_mv] [figure $second drift_mv]
} -result {4.000 -4.000 4.000}

test drift-unread {a drift run whose strobes never come fails} -body {
    set p $cases/idle.pattern
    lassign [post drift $p [wave $p {0 0 0.001 -0.004 0.002} {0 0 0 0 0} strobes {0 0 0 0 0}]] status output
    list $status [string match "*no strobe*" $output]
} -result {1 1}

test near-window {a near cycle needs window 1 after it} -body {
    set p [makeFile "title {t}\nthreshold 0.4\nwindow 1\nreset 1\ncycle {3 0 0 0 0 0 0 0} {0.3 0 0 0 0 0 0 0} near\nwindow 2\ncycle {0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}\n" w.pattern]
    lassign [post dot $p [wave $two $small $none]] status output
    list $status [string match "*need window 1*" $output]
} -result {1 1}

test bad-weight {a weight beyond 3 fails} -body {
    lassign [post dot $cases/bad_weight.pattern [wave $two $small $none]] status output
    list $status [string match "*not in -3..3*" $output]
} -result {1 1}

test no-threshold {a pattern with no threshold fails} -body {
    lassign [post dot $cases/no_threshold.pattern [wave $two $small $none]] status output
    list $status [string match "*threshold and window come before*" $output]
} -result {1 1}

test nan-input {a pattern input that is no finite number fails} -body {
    set pattern [makeFile "title {t}\nthreshold 0.4\nwindow 1\ncycle {3 0 0 0 0 0 0 0} {nan 0 0 0 0 0 0 0}\n" nan.pattern]
    lassign [post dot $pattern [wave $two $small $none]] status output
    list $status [string match "*input nan*" $output]
} -result {1 1}

test unknown-mode {an unknown mode fails} -body {
    lassign [post spread $two [wave $two $small $none]] status output
    set status
} -result 1

cleanupTests
