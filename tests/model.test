package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A fit-run waveform of a column that follows the model's equations exactly,
# in the columns that the decks write. The transfer rises exponentially from
# 2 ns after clk falls, so a stretched cycle shows its time constant.
proc synthetic {pattern_path gain offset tau leak ota {hold 0.0}} {
    set pattern [pattern::read $pattern_path]
    set starts [pattern::starts $pattern]
    set cycles [concat [dict get $pattern cycles] [list [pattern::idle $pattern]]]
    set expected [cycles::expect $pattern]
    set signs [model::chops $pattern]
    set lines {}
    set held 0.0
    for {set k 0} {$k < [llength $cycles]} {incr k} {
        set cycle [lindex $cycles $k]
        set start [lindex $starts $k]
        set end [lindex $starts [expr {$k + 1}]]
        set clear [expr {[dict get $cycle reset] || [dict get [lindex $expected $k] clear]}]
        set base [expr {$clear ? 0.0 : (1.0 - $leak) * $held}]
        set share [expr {$clear ? [fit::first_share] : 1.0}]
        set carried [expr {$clear ? 0.0 : $hold}]
        set fixed [expr {$base + $offset + $carried + [lindex $signs $k] * $ota * $share}]
        set full [expr {(1.0 + $gain) * [pattern::ideal $cycle]}]
        set strobed [dict get [lindex $expected $k] strobed]
        for {set t $start} {$t < $end - 1e-9} {set t [expr {$t + 0.2}]} {
            set after [expr {$t - $start}]
            if {$after < 52} {
                set vout $held
                if {$strobed && $after > 9.2 && $after < 30} {
                    set vout [expr {$vout + 0.05}]
                }
            } else {
                set vout [expr {$fixed + $full * (1.0 - exp(-($after - 52) * 1e-9 / $tau))}]
            }
            set strobe [expr {$strobed && $after >= 9.2 && $after < 30 ? 1.8 : 0.0}]
            set phi2 [expr {$after >= 52 && $t < $end - 2 ? 1.8 : 0.0}]
            set seconds [format %.6e [expr {$t * 1e-9}]]
            lappend lines "$seconds $vout $seconds $strobe $seconds 0.0 $seconds $phi2 $seconds 1.8"
        }
        set held [expr {$fixed + $full * (1.0 - exp(-($end - $start - 52) * 1e-9 / $tau))}]
    }
    set path [makeFile [join $lines \n] model_wave.txt]
    set rows [cycles::read_wave $path]
    list $pattern $rows [lindex [cycles::sample $pattern $rows] 0]
}

proc fitted {pattern_path gain offset tau leak ota {hold 0.0}} {
    lassign [synthetic $pattern_path $gain $offset $tau $leak $ota $hold] pattern rows held
    set result [model::fit_wave $pattern $rows $held $ota]
    list [format %.5f [expr {100 * [dict get $result gain]}]] [format %.4f [expr {1000 * [dict get $result offset]}]] \
        [format %.3f [expr {1e9 * [dict get $result tau]}]] [format %.5f [expr {100 * [dict get $result leak]}]] \
        [format %.4f [expr {1000 * [dict get $result idle_charge]}]]
}

# fit of the parameters

test fit-known-answer {gain, offset, time constant and leak come back from a column that follows the model} -body {
    fitted $cases/model_fit.pattern -0.015 0.002 8e-9 0.004 0.0005
} -result {-1.50000 2.0000 8.000 0.40000 2.0000}

test fit-signs {negative offset and gain of the other sign, a slower tail and a small leak} -body {
    fitted $cases/model_fit.pattern 0.02 -0.003 12e-9 0.001 -0.0008
} -result {2.00000 -3.0000 12.000 0.10000 -3.0000}

test fit-settling-apart {a slow tail is not counted twice in the gain error} -body {
    lassign [fitted $cases/model_fit.pattern 0.0 0.0 20e-9 0.0 0.0] gain
    expr {abs($gain) < 0.001}
} -result 1

test fit-ota-sign {a chopped offset given with the wrong sign moves the fitted offset} -body {
    lassign [synthetic $cases/model_fit.pattern 0.0 0.0 8e-9 0.0 0.002] pattern rows held
    set right [dict get [model::fit_wave $pattern $rows $held 0.002] offset]
    set wrong [dict get [model::fit_wave $pattern $rows $held -0.002] offset]
    list [expr {abs($right) < 1e-9}] [expr {abs($wrong) > 1e-4}]
} -result {1 1}

test fit-ota {the chopped half of the OTA offset, times 2 + Ctop/Cf} -body {
    list [format %.4f [expr {1000 * [fit::ota 0.001 -0.0005]}]] [format %.4f [expr {1000 * [fit::ota -0.0005 0.001]}]]
} -result {4.2750 -4.2750}

test fit-hold-charge {charge that only an uncleared cycle carries shows in the idle charge, not in the offset} -body {
    fitted $cases/model_fit.pattern -0.015 0.002 8e-9 0.004 0.0005 0.001
} -result {-1.50000 2.0000 8.000 0.40000 3.0000}

test fit-first-share {a first cycle carries (1 + Ctop/Cf) of the chopped half, not (2 + Ctop/Cf)} -body {
    format %.5f [fit::first_share]
} -result {0.82456}

test fit-tau-slewing {a ramp before the tail leaves the tail's time constant} -body {
    set rows {}
    for {set t 0.0} {$t < 150.0} {set t [expr {$t + 0.25}]} {
        set value [expr {$t < 20 ? 0.04 * $t : 1.0 - 0.2 * exp(-($t - 20) / 9.0)}]
        lappend rows [list [expr {$t * 1e-9}] $value]
    }
    format %.3f [expr {1e9 * [fit::tau $rows]}]
} -result {9.000}

test fit-tau-flat {a step that never moves can't be timed} -body {
    set rows {}
    for {set t 0} {$t < 40} {incr t} {lappend rows [list [expr {$t * 1e-9}] 0.3]}
    fit::tau $rows
} -returnCodes error -match glob -result {*too small to time*}

test fit-leak-sign {a sum that grows each cycle is a negative leak, and both orders of the runs agree} -body {
    set up {{0.3 0.309 0.318270} {1 -1}}
    set down {{-0.3 -0.309 -0.318270} {-1 1}}
    list [format %.4f [expr {100 * [lindex [fit::leak [list $up $down] 0.0] 0]}]] \
        [format %.4f [expr {100 * [lindex [fit::leak [list $down $up] 0.0] 0]}]]
} -result {-3.0000 -3.0000}

test fit-leak-charge {a charge added each cycle whatever the sum stays out of the leak} -body {
    set up {{0.3 0.2985 0.297015} {1 -1}}
    set down {{-0.3 -0.2955 -0.291045} {-1 1}}
    lassign [fit::leak [list $up $down] 0.0] leak charge
    list [format %.4f [expr {100 * $leak}]] [format %.4f [expr {1000 * $charge}]]
} -result {1.0000 1.5000}

test fit-leak-one-level {holds at one level can't separate the leak from a charge} -body {
    fit::leak {{{0.3 0.301 0.302} {1 -1}}} 0.0
} -returnCodes error -match glob -result {*span too little*}

test fit-leak-garbled {a held output that is not a number fails} -body {
    fit::leak {{{0.5 nan 0.49} {1 -1}} {{-0.5 -0.5 -0.49} {1 -1}}} 0.0
} -returnCodes error -match glob -result {*garbled*}

test fit-transfers-one-point {one transfer can't give a line} -body {
    fit::transfers {{0.0 0.001 1}} 0.0 1e-9
} -returnCodes error -match glob -result {*fewer than two*}

test fit-transfers-no-zero {transfers with no zero sum give no offset} -body {
    fit::transfers {{0.5 0.49 1} {-0.5 -0.49 -1}} 0.0 1e-9
} -returnCodes error -match glob -result {*zero sum*}

# comparison

test compare-worst-first {the larger difference wins when it comes first} -body {
    lassign [fit::compare {0.30 0.10 -0.20} {0.28 0.099 -0.20}] worst where
    list [format %.3f $worst] $where
} -result {2.000 0}

test compare-worst-last {the larger difference wins when it comes last, below the transistors} -body {
    lassign [fit::compare {0.30 0.10 -0.23} {0.299 "" -0.20}] worst where
    list [format %.3f $worst] $where
} -result {3.000 2}

test compare-no-strobe {cycles with no strobe are left out, and none at all fails} -body {
    fit::compare {0.1 0.2} {"" ""}
} -returnCodes error -match glob -result {*no strobe*}

test compare-lengths {runs of different length fail} -body {
    fit::compare {0.1 0.2 0.3} {0.1 0.2}
} -returnCodes error -match glob -result {*against*}

test mismatches {cycles whose firing differs, in both directions} -body {
    fit::mismatches {0 1 1 0 0} {0 1 0 1 0}
} -result {2 3}

# block runs' logs

test figure-last {the last value printed under a name is taken} -body {
    fit::figure "offset_mv = 1.5\ncm_mv = 2\noffset_mv = -0.25\n" offset_mv
} -result {-0.25}

test figure-garbled {a figure printed as nan fails} -body {
    set channel [open $cases/model_ota_garbled.log]
    set text [read $channel]
    close $channel
    list [fit::figure $text offset_mv] [catch {fit::figure $text offset_flipped_mv} message] $message
} -result {-7.1235e-02 1 {fit: offset_flipped_mv is not a number: nan}}

test figure-missing {a figure the run never printed fails} -body {
    fit::figure "cm_mv = 2\n" offset_mv
} -returnCodes error -result {fit: the run printed no offset_mv}

test ngspice-error {an error line in a log voids the run} -body {
    set channel [open $cases/model_ngspice_error.log]
    set text [read $channel]
    close $channel
    llength [model::failures $text]
} -result 1

test ngspice-clean {a log with no error line passes} -body {
    llength [model::failures "Circuit: palmac column\nNo. of Data Rows : 614\ntrip_mv = -1.42212\nNote: Simulation executed from .control section\n"]
} -result 0

test ngspice-stepping-warning {a stepping method that fails before another finds the operating point does not void the run} -body {
    llength [model::failures "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\noffset_mv = -0.12\n"]
} -result 0

test ngspice-no-operating-point {an operating point that no method finds voids the run} -body {
    llength [model::failures "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nError: The operating point could not be simulated successfully.\n"]
} -result 1

test fit-missing-wave {a fit run that wrote no waveform fails} -body {
    cycles::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*cannot read*}

test chops {chop is low through reset and toggles at the seqclk of every cycle after it} -body {
    model::chops [pattern::read $cases/model_fit.pattern]
} -result {-1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1}

# the model in Icarus

proc model_run {pattern_path parameters} {
    set dir [file join $::root build tests model_run]
    file mkdir $dir
    model::icarus $dir [pattern::read $pattern_path] $parameters
}

test model-ideal {with its defaults the model is the ideal column, outputs and firings} -body {
    set pattern [pattern::read $root/benches/patterns/model.pattern]
    lassign [model_run $root/benches/patterns/model.pattern {}] held fires floor
    set worst 0.0
    set wrong 0
    foreach row [cycles::expect $pattern] value $held {
        if {[dict get $row strobed]} {
            set worst [expr {max($worst, abs($value - [dict get $row judged]))}]
        }
    }
    foreach row [pattern::expect $pattern] fire [lrange $fires 0 end-1] {
        if {$fire != [dict get $row fire]} {incr wrong}
    }
    list [expr {$worst < 1e-6}] $wrong $floor [llength $held] [lsearch -all $fires 1]
} -result {1 0 0 37 {5 18 19 34 36}}

test model-parameters {gain error, offset, chop-signed OTA offset and leak act with their signs} -body {
    lassign [model_run $cases/model_floor.pattern {gain_error 0.1 offset 0.002 ota_offset 0.001 leak 0.05}] held
    set first [expr {1.1 * -7.2 / 7 + 0.002 + 0.001}]
    set second [expr {0.95 * $first + 1.1 * -1.2 / 7 + 0.002 - 0.001}]
    list [near [lindex $held 5] $first 1e-6] [near [lindex $held 6] $second 1e-6]
} -result {1 1}

test model-first-share {a transfer onto a cleared Cf carries first_share of the OTA term, a later one all of it} -body {
    lassign [model_run $cases/model_floor.pattern {ota_offset 0.001 first_share 0.5}] held
    set first [expr {-7.2 / 7 + 0.0005}]
    set second [expr {$first - 1.2 / 7 - 0.001}]
    list [near [lindex $held 5] $first 1e-6] [near [lindex $held 6] $second 1e-6]
} -result {1 1}

test model-hold-charge {hold_charge is added to a transfer onto a held sum, not to one onto a cleared Cf} -body {
    lassign [model_run $cases/model_floor.pattern {hold_charge 0.001}] held
    set first [expr {-7.2 / 7}]
    set second [expr {$first - 1.2 / 7 + 0.001}]
    list [near [lindex $held 5] $first 1e-6] [near [lindex $held 6] $second 1e-6]
} -result {1 1}

test model-settling {a time constant of 16 ns leaves exp(-3) of the transfer behind} -body {
    lassign [model_run $cases/model_floor.pattern {tau 16e-9}] held
    near [lindex $held 5] [expr {-7.2 / 7 * (1 - exp(-3))}] 1e-6
} -result 1

test model-comparator {200 mV of comparator offset holds back the firings below 0.6 V} -body {
    lassign [model_run $root/benches/patterns/model.pattern {comp_offset 0.2}] held fires
    lsearch -all $fires 1
} -result {5 19 35}

test model-floor {a running sum below -1.03 V raises the flag} -body {
    lassign [model_run $cases/model_floor.pattern {}] held fires floor
    list $floor [format %.4f [lindex $held 6]]
} -result {1 -1.2000}

test model-garbled-cycles {a garbled cycle list stops the model's bench} -body {
    set dir [file join $::root build tests model_run]
    file mkdir $dir
    set vvp [file join $dir garbled.vvp]
    exec iverilog -g2012 -o $vvp -s palmac_model_run $root/rtl/palmac_model.sv $root/rtl/palmac_seq.sv \
        $root/tb/palmac_model_run.sv
    string match "*error: garbled weight*" [exec vvp -n $vvp +stimulus=$cases/model_garbled_cycles.txt]
} -result 1

cleanupTests
