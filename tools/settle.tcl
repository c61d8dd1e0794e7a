# Settling of each stretched cycle of a settle deck, from the waveforms that it
# wrote: tclsh tools/settle.tcl PATTERN ?WAVE?
# The step is judged from phi2 rising against the value that the integrator
# reaches at the end of the stretched phase 2.

source [file join [file dirname [info script]] cycles.tcl]

namespace eval settle {
    # the settled value is read this long before the next clk rise, ahead
    # of the kick of the summing switches opening
    variable end_ns 1.0
}

# time from phi2 rising to the last sample outside a band of 0.1 % of the
# step about the settled value; the step's size and the settled value
proc settle::measure {rows from end} {
    set start [cycles::rising $rows 4 $from $end]
    if {$start eq ""} {
        error "settle: phi2 does not rise between [format %.1f [expr {$from * 1e9}]] and [format %.1f [expr {$end * 1e9}]] ns"
    }
    if {[cycles::value_at $rows 4 $end] < [cycles::value_at $rows 5 $end] / 2.0} {
        error "settle: phi2 falls before [format %.1f [expr {$end * 1e9}]] ns"
    }
    set initial [cycles::value_at $rows 1 $start]
    set final [cycles::value_at $rows 1 $end]
    set band [expr {0.001 * abs($final - $initial)}]
    if {$band == 0} {
        error "settle: the output does not step"
    }
    set last $start
    for {set i [cycles::locate $rows $start]} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows $i] time vout
        if {$time > $end} break
        if {abs($vout - $final) > $band} {
            set last $time
        }
    }
    list [expr {($last - $start) * 1e9}] $final [expr {$final - $initial}]
}

proc settle::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh tools/settle.tcl PATTERN ?WAVE?"
    }
    lassign $arguments pattern_path wave
    if {$wave eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "settle: no waveform given and SIGNOFF_DIR is not set"
        }
        set wave [file join $::env(SIGNOFF_DIR) wave.txt]
    }
    set pattern [pattern::read $pattern_path]
    set rows [cycles::read_wave $wave]
    set starts [pattern::starts $pattern]

    set worst ""
    set k 0
    foreach cycle [dict get $pattern cycles] {
        if {[dict get $cycle stretch] > 0} {
            set from [expr {([lindex $starts $k] + 25.0) * 1e-9}]
            set end [expr {([lindex $starts [expr {$k + 1}]] - $settle::end_ns) * 1e-9}]
            lassign [measure $rows $from $end] settle final size
            set ideal [pattern::ideal $cycle]
            puts [format "cycle %2d  step %8.4f V  settled %8.4f V  ideal %8.4f V  settled error %6.3f %%  settling %6.2f ns" \
                      $k $size $final $ideal [expr {100.0 * ($final - $ideal) / $pattern::full_scale}] $settle]
            if {$worst eq "" || $settle > $worst} {
                set worst $settle
            }
        }
        incr k
    }
    if {$worst eq ""} {
        error "settle: the pattern has no stretched cycle"
    }
    puts [format "settle_ns = %.3f" $worst]
}

if {[info exists argv0] && [file tail $argv0] eq "settle.tcl"} {
    if {[catch {settle::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
