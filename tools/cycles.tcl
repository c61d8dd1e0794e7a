# Figures of a column deck from the waveforms that it wrote:
#   tclsh tools/cycles.tcl MODE PATTERN ?WAVE?
# MODE is fires, dot, inl, mc or drift. WAVE holds time and value columns of vout,
# strobe, fire, phi2 and vdd (ngspice wrdata) and defaults to wave.txt in
# $SIGNOFF_DIR. Every held output is read where the comparator reads it.

source [file join [file dirname [info script]] pattern.tcl]

namespace eval cycles {
    # read this long before the strobe's rising edge, ahead of its kickback
    variable before_ns 0.5
    # the strobe of a cycle comes within this long of clk rising
    variable strobe_window_ns 45.0
    # decisions on outputs closer than this to the threshold are not judged
    variable margin 0.010
}

proc cycles::read_wave {path} {
    if {![file readable $path]} {
        error "cycles: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} words] || $words != 10} {
            error "cycles: garbled line: $line"
        }
        set row {}
        foreach {time value} $line {
            if {![pattern::number $time] || ![pattern::number $value]} {
                error "cycles: garbled line: $line"
            }
            lappend row $value
        }
        lappend rows [linsert $row 0 $time]
    }
    if {[llength $rows] < 10} {
        error "cycles: too few samples in $path"
    }
    return $rows
}

# index of the first row at or after a time
proc cycles::locate {rows time} {
    set low 0
    set high [llength $rows]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# column 1 vout, 2 strobe, 3 fire, 4 phi2, 5 vdd
proc cycles::value_at {rows column time} {
    set i [locate $rows $time]
    if {$i == 0 || $i >= [llength $rows]} {
        error "cycles: the record does not cover [format %.2f [expr {$time * 1e9}]] ns"
    }
    lassign [lindex $rows [expr {$i - 1}]] t0
    lassign [lindex $rows $i] t1
    set v0 [lindex $rows [expr {$i - 1}] $column]
    set v1 [lindex $rows $i $column]
    if {$t1 == $t0} {return $v1}
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# first rising crossing of half the supply between two times, or ""
proc cycles::rising {rows column from to} {
    set i [locate $rows $from]
    if {$i == 0} {incr i}
    set count [llength $rows]
    for {} {$i < $count} {incr i} {
        set row [lindex $rows $i]
        set t1 [lindex $row 0]
        if {$t1 > $to} break
        set previous [lindex $rows [expr {$i - 1}]]
        set level [expr {[lindex $row 5] / 2.0}]
        set v0 [lindex $previous $column]
        set v1 [lindex $row $column]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $previous 0]
            return [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return ""
}

# held output at each cycle's strobe ("" where there is none), the strobe's
# time and the fire flag after the cycle's seqclk
proc cycles::sample {pattern rows} {
    variable before_ns
    variable strobe_window_ns
    set held {}
    set strobes {}
    set fires {}
    foreach start [lrange [pattern::starts $pattern] 0 end-1] {
        set from [expr {$start * 1e-9}]
        set edge [rising $rows 2 $from [expr {$from + $strobe_window_ns * 1e-9}]]
        lappend strobes $edge
        if {$edge eq ""} {
            lappend held ""
        } else {
            lappend held [value_at $rows 1 [expr {$edge - $before_ns * 1e-9}]]
        }
        set at [expr {$from + $pattern::fire_ns * 1e-9}]
        lappend fires [expr {[value_at $rows 3 $at] > [value_at $rows 5 $at] / 2.0}]
    }
    list $held $strobes $fires
}

# rows of pattern::expect with one more for the idle cycle
proc cycles::expect {pattern} {
    set rows [pattern::expect $pattern]
    set last [lindex [dict get $pattern cycles] end]
    lappend rows [dict create judged [dict get [lindex $rows end] after] \
                      strobed [expr {![dict get $last reset]}] threshold [dict get $last threshold] \
                      near [expr {[dict get $last tag] eq "near"}] fire 0 clear 0 after 0.0]
    return $rows
}

proc cycles::require {held k what} {
    set value [lindex $held $k]
    if {$value eq ""} {
        error "cycles: no strobe in cycle $k, where $what"
    }
    return $value
}

# each output against its ideal sum, read at the next cycle's strobe, with
# the straight line through them
proc cycles::errors {pattern held} {
    set rows [pattern::expect $pattern]
    set cycles [dict get $pattern cycles]
    set points {}
    set lines {}
    set worst 0.0
    for {set j 0} {$j < [llength $cycles]} {incr j} {
        set next [lindex $cycles [expr {$j + 1}]]
        if {[dict get [lindex $cycles $j] reset] || ($next ne "" && [dict get $next reset])} continue
        set measured [require $held [expr {$j + 1}] "the output of cycle $j is read"]
        set ideal [dict get [lindex $rows $j] after]
        set error [expr {100.0 * ($measured - $ideal) / $pattern::full_scale}]
        lappend points $ideal $measured
        lappend lines [format "cycle %2d  output %8.4f V  ideal %8.4f V  error %7.3f %%" $j $measured $ideal $error]
        if {abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    if {[llength $points] < 4} {
        error "cycles: fewer than two outputs to judge"
    }
    list $worst $lines [line $points]
}

# count and sums of x, y, x x and x y over x y pairs
proc cycles::sums {points} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    list $n $sx $sy $sxx $sxy
}

# least-squares line of measured on ideal: gain error and offset, and the
# largest residual in percent of full scale
proc cycles::line {points} {
    lassign [sums $points] n sx sy sxx sxy
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "cycles: the ideal outputs have no spread to fit a line"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set residual 0.0
    foreach {x y} $points {
        set r [expr {abs($y - $offset - $slope * $x)}]
        if {$r > $residual} {set residual $r}
    }
    list [expr {100.0 * ($slope - 1.0)}] [expr {1000.0 * $offset}] \
        [expr {100.0 * $residual / $pattern::full_scale}]
}

# every enabled decision on a held output at least the margin from its
# threshold must be right
proc cycles::thresholds {pattern held fires} {
    variable margin
    set judged 0
    set misses 0
    set lines {}
    set k 0
    foreach row [expect $pattern] {
        if {[dict get $row strobed]} {
            set value [require $held $k "an enabled decision is expected"]
            set threshold [dict get $row threshold]
            set fired [lindex $fires $k]
            if {abs($value - $threshold) >= $margin} {
                incr judged
                set right [expr {$fired == ($value > $threshold)}]
                if {!$right} {incr misses}
                if {[dict get $row near] || !$right} {
                    lappend lines [format "cycle %2d  held %8.4f V  threshold %5.3f V  %-5s%s" $k $value \
                                       $threshold [expr {$fired ? "fire" : ""}] [expr {$right ? "" : "  MISS"}]]
                }
            }
        }
        incr k
    }
    list $misses $judged $lines
}

proc cycles::fires {pattern held fires} {
    set rows [pattern::expect $pattern]
    set wrong 0
    set lines {}
    set k 0
    foreach row $rows cycle [dict get $pattern cycles] {
        set measured [lindex $fires $k]
        set mark ""
        if {[dict get $row near]} {
            set mark "  near"
        } elseif {$measured != [dict get $row fire]} {
            incr wrong
            set mark "  WRONG"
        }
        set label [expr {[dict get $cycle reset] ? "reset" : ($measured ? "fire" : "")}]
        set value [lindex $held $k]
        set shown [expr {$value eq "" ? "       -" : [format %8.4f $value]}]
        lappend lines [format "cycle %2d  held %s V  ideal %8.4f V  %-5s%s" $k $shown [dict get $row judged] $label $mark]
        incr k
    }
    list $wrong $lines
}

# largest drop a cycle over runs of idle cycles with no reset, in percent
proc cycles::leak {pattern held} {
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
            set first [require $held [expr {$k - 1 - $run}] "a held sum is read"]
            set last [require $held [expr {$k - 1}] "a held sum is read"]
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
proc cycles::inl {pattern held} {
    set points {}
    set k 0
    foreach cycle [dict get $pattern cycles] {
        incr k
        if {[dict get $cycle reset]} continue
        lappend points [pattern::ideal $cycle] [require $held $k "a sweep output is read"]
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

# held outputs of a run with no input, in mV: each one and the largest in size
proc cycles::drift {pattern held} {
    set rows [cycles::expect $pattern]
    set worst ""
    set lines {}
    set k 0
    foreach row $rows {
        if {[dict get $row strobed]} {
            set value [expr {1000.0 * [require $held $k "a held output is read"]}]
            lappend lines [format "cycle %2d  held %8.3f mV" $k $value]
            if {$worst eq "" || abs($value) > abs($worst)} {
                set worst $value
            }
        }
        incr k
    }
    if {$worst eq ""} {
        error "cycles: no enabled strobe to read a drift"
    }
    list $worst $lines
}

# held output after the last cycle tagged chop, in mV, or ""
proc cycles::chop {pattern held} {
    set result ""
    set k 0
    foreach cycle [dict get $pattern cycles] {
        incr k
        if {[dict get $cycle tag] eq "chop"} {
            set result [expr {1000.0 * [require $held $k "a chop output is read"]}]
        }
    }
    return $result
}

proc cycles::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh tools/cycles.tcl fires|dot|inl|mc|drift PATTERN ?WAVE?"
    }
    lassign $arguments mode pattern_path wave
    if {$mode ni {fires dot inl mc drift}} {
        error "cycles: unknown mode $mode"
    }
    if {$wave eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "cycles: no waveform given and SIGNOFF_DIR is not set"
        }
        set wave [file join $::env(SIGNOFF_DIR) wave.txt]
    }
    set pattern [pattern::read $pattern_path]
    lassign [sample $pattern [read_wave $wave]] held strobes fires

    if {$mode eq "drift"} {
        lassign [drift $pattern $held] worst lines
        puts [join $lines \n]
        puts [format "drift_mv = %.3f" [expr {abs($worst)}]]
        puts [format "drift_signed_mv = %.3f" $worst]
        return
    }
    if {$mode eq "inl"} {
        lassign [inl $pattern $held] worst slope
        puts [format "gain = %.5f" $slope]
        puts [format "inl_pct = %.4f" $worst]
        return
    }
    if {$mode eq "fires"} {
        lassign [fires $pattern $held $fires] wrong lines
        puts [join $lines \n]
        set leak [leak $pattern $held]
        if {$leak ne ""} {
            puts [format "leak_pct = %.4f" $leak]
        }
        puts "wrong_fires = $wrong"
    } else {
        lassign [errors $pattern $held] worst lines fit
        puts [join $lines \n]
        lassign $fit gain offset residual
        puts [format "error_pct = %.4f" $worst]
        puts [format "gain_error_pct = %.4f" $gain]
        puts [format "offset_mv = %.3f" $offset]
        puts [format "residual_pct = %.4f" $residual]
        if {$mode eq "mc"} {
            puts "meets = [expr {$worst <= 2.0 ? 1 : 0}]"
        }
    }
    lassign [thresholds $pattern $held $fires] misses judged lines
    if {[llength $lines]} {puts [join $lines \n]}
    puts "threshold_judged = $judged"
    puts "threshold_misses = $misses"
    set chop [chop $pattern $held]
    if {$chop ne ""} {
        puts [format "chop_mv = %.3f" $chop]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "cycles.tcl"} {
    if {[catch {cycles::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
