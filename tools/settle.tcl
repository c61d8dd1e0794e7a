# Settling time of the last transfer of a settle deck, from the waveforms that
# it wrote: tclsh tools/settle.tcl PATTERN ?DATA?
# DATA holds time, vout, time, phi2 and time, vdd columns (ngspice wrdata);
# it defaults to settle.txt in $SIGNOFF_DIR.

source [file join [file dirname [info script]] pattern.tcl]

namespace eval settle {}

proc settle::read_data {path} {
    if {![file readable $path]} {
        error "settle: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 6} {
            error "settle: garbled line: $line"
        }
        lassign $line time vout - phi2 - vdd
        foreach value [list $time $vout $phi2 $vdd] {
            if {![pattern::number $value]} {
                error "settle: garbled line: $line"
            }
        }
        lappend rows [list $time $vout $phi2 $vdd]
    }
    if {[llength $rows] < 10} {
        error "settle: too few samples in $path"
    }
    return $rows
}

# time from phi2 rising in the window to the last sample outside a band of
# 0.1 % of the step about the value at the end of the window
proc settle::measure {rows from to} {
    set start ""
    set previous ""
    foreach row $rows {
        lassign $row time vout phi2 vdd
        if {$time < $from} {
            set previous $row
            continue
        }
        if {$start eq "" && $previous ne "" && [lindex $previous 2] < $vdd / 2 && $phi2 >= $vdd / 2} {
            set start $time
            set initial [lindex $previous 1]
        }
        if {$time > $to} break
        set final $vout
        set previous $row
    }
    if {$start eq ""} {
        error "settle: phi2 does not rise between [expr {$from * 1e9}] and [expr {$to * 1e9}] ns"
    }
    set band [expr {0.001 * abs($final - $initial)}]
    if {$band == 0} {
        error "settle: the output does not step"
    }
    set last $start
    foreach row $rows {
        lassign $row time vout
        if {$time < $start || $time > $to} continue
        if {abs($vout - $final) > $band} {
            set last $time
        }
    }
    list [expr {($last - $start) * 1e9}] $final [expr {$final - $initial}]
}

proc settle::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh tools/settle.tcl PATTERN ?DATA?"
    }
    lassign $arguments pattern_path data
    if {$data eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "settle: no data given and SIGNOFF_DIR is not set"
        }
        set data [file join $::env(SIGNOFF_DIR) settle.txt]
    }
    set pattern [pattern::read $pattern_path]

    # the last cycle with an input is the step
    set step ""
    set k 0
    foreach cycle [dict get $pattern cycles] {
        if {[pattern::ideal $cycle] != 0.0} {set step $k}
        incr k
    }
    if {$step eq ""} {
        error "settle: the pattern has no step"
    }
    set from [expr {($pattern::start_ns + $step * $pattern::period_ns + 25.0) * 1e-9}]
    set to [expr {($pattern::start_ns + ($step + 1) * $pattern::period_ns - 1.0) * 1e-9}]
    lassign [measure [read_data $data] $from $to] settle final size
    puts [format "step_v = %.4f" $size]
    puts [format "settle_ns = %.3f" $settle]
}

if {[info exists argv0] && [file tail $argv0] eq "settle.tcl"} {
    if {[catch {settle::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
