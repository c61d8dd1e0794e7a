# Figures of a column deck from the cycle lines that it printed:
#   tclsh tools/cycles.tcl MODE PATTERN ?LOG?
# MODE is fires, dot, inl or mc. LOG defaults to run.log in $SIGNOFF_DIR.

source [file join [file dirname [info script]] pattern.tcl]

namespace eval cycles {}

proc cycles::read_log {path count} {
    if {![file readable $path]} {
        error "cycles: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set vout [dict create]
    set fire [dict create]
    foreach line [split $text \n] {
        if {![string match "cycle *" $line]} continue
        if {[llength $line] != 6 || [lindex $line 2] ne "vout" || [lindex $line 4] ne "fire"} {
            error "cycles: garbled line: $line"
        }
        lassign $line - k - held - fired
        if {![string is integer -strict $k] || ![pattern::number $held] || $fired ni {0 1}} {
            error "cycles: garbled line: $line"
        }
        dict set vout $k $held
        dict set fire $k $fired
    }
    for {set k 0} {$k <= $count} {incr k} {
        if {![dict exists $vout $k]} {
            error "cycles: no line for cycle $k in $path"
        }
    }
    list $vout $fire
}

# worst output error, in percent of full scale, over every cycle whose held
# output the next cycle shows
proc cycles::errors {pattern vout} {
    set rows [pattern::expect $pattern]
    set worst 0.0
    set k 0
    set lines {}
    foreach row $rows cycle [dict get $pattern cycles] {
        incr k
        if {[dict get $cycle reset]} continue
        set measured [dict get $vout $k]
        set error [expr {100.0 * ($measured - [dict get $row after]) / $pattern::full_scale}]
        lappend lines [format "cycle %2d  output %8.4f V  ideal %8.4f V  error %7.3f %%" \
                           [expr {$k - 1}] $measured [dict get $row after] $error]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    list $worst $lines
}

proc cycles::fires {pattern vout fire} {
    set rows [pattern::expect $pattern]
    set wrong 0
    set lines {}
    set k 0
    foreach row $rows cycle [dict get $pattern cycles] {
        set measured [dict get $fire $k]
        set mark ""
        if {$measured != [dict get $row fire]} {
            incr wrong
            set mark "  WRONG"
        }
        set label [expr {[dict get $cycle reset] ? "reset" : ($measured ? "fire" : "")}]
        lappend lines [format "cycle %2d  held %8.4f V  ideal %8.4f V  %-5s%s" \
                           $k [dict get $vout $k] [dict get $row judged] $label $mark]
        incr k
    }
    list $wrong $lines
}

# largest drop a cycle over runs of idle cycles with no reset, in percent
proc cycles::leak {pattern vout} {
    set rows [pattern::expect $pattern]
    set best ""
    set run 0
    set k 0
    foreach row $rows cycle [dict get $pattern cycles] {
        incr k
        set idle [expr {[pattern::ideal $cycle] == 0.0 && ![dict get $row clear] && ![dict get $cycle reset]}]
        if {$idle} {
            incr run
            continue
        }
        if {$run >= 4} {
            set first [dict get $vout [expr {$k - 1 - $run}]]
            set last [dict get $vout [expr {$k - 1}]]
            if {abs($first) > 0.05} {
                set leak [expr {100.0 * ($first - $last) / $first / $run}]
                if {$best eq "" || $leak > $best} {set best $leak}
            }
        }
        set run 0
    }
    return $best
}

# end-point line through the first and last cycles of the sweep
proc cycles::inl {pattern vout} {
    set points {}
    set k 0
    foreach cycle [dict get $pattern cycles] {
        incr k
        if {[dict get $cycle reset]} continue
        lappend points [pattern::ideal $cycle] [dict get $vout $k]
    }
    if {[llength $points] < 6} {
        error "cycles: an INL sweep needs at least three points"
    }
    lassign [lrange $points 0 1] x0 y0
    lassign [lrange $points end-1 end] x1 y1
    if {$x1 == $x0} {
        error "cycles: the sweep has no span"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set worst 0.0
    foreach {x y} $points {
        set deviation [expr {abs($y - ($y0 + $slope * ($x - $x0)))}]
        if {$deviation > $worst} {set worst $deviation}
    }
    list [expr {100.0 * $worst / $pattern::full_scale}] $slope
}

proc cycles::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh tools/cycles.tcl fires|dot|inl|mc PATTERN ?LOG?"
    }
    lassign $arguments mode pattern_path log
    if {$log eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "cycles: no log given and SIGNOFF_DIR is not set"
        }
        set log [file join $::env(SIGNOFF_DIR) run.log]
    }
    set pattern [pattern::read $pattern_path]
    lassign [read_log $log [llength [dict get $pattern cycles]]] vout fire

    switch -- $mode {
        fires {
            lassign [fires $pattern $vout $fire] wrong lines
            puts [join $lines \n]
            set leak [leak $pattern $vout]
            if {$leak ne ""} {
                puts [format "leak_pct = %.4f" $leak]
            }
            puts "wrong_fires = $wrong"
        }
        dot - mc {
            lassign [errors $pattern $vout] worst lines
            puts [join $lines \n]
            puts [format "error_pct = %.4f" $worst]
            if {$mode eq "mc"} {
                puts "meets = [expr {$worst <= 2.0 ? 1 : 0}]"
            }
        }
        inl {
            lassign [inl $pattern $vout] worst slope
            puts [format "gain = %.5f" $slope]
            puts [format "inl_pct = %.4f" $worst]
        }
        default {
            error "cycles: unknown mode $mode"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "cycles.tcl"} {
    if {[catch {cycles::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
