# Reading of the cycle patterns shared by the deck writer and the post-processor.

namespace eval pattern {}

# cycle timing of the decks, in ns
set pattern::start_ns 100.0
set pattern::period_ns 100.0
set pattern::change_ns 45.0
set pattern::hold_ns 15.0
set pattern::fire_ns 40.0
set pattern::full_scale 1.0

# a finite number; Tcl reads nan and inf as doubles
proc pattern::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc pattern::weight {w0 w1 sgn} {
    set magnitude [expr {$w0 + 2 * $w1}]
    expr {$sgn ? -$magnitude : $magnitude}
}

# a pattern file holds lines of keyword and values; a cycle line carries
# eight signed weights (-3..3) and eight differential inputs in volts, which
# change lead ns before clk rises (45 ns, 5 ns after clk falls, unless a lead
# line says otherwise)
proc pattern::read {path} {
    if {![file readable $path]} {
        error "pattern: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set result [dict create title "" threshold "" window "" cycles {}]
    set lead $pattern::change_ns
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} words] || $words == 0} {
            error "pattern: $path:$number: unreadable line"
        }
        set keyword [lindex $line 0]
        switch -- $keyword {
            title {
                dict set result title [join [lrange $line 1 end]]
            }
            threshold - window {
                set value [lindex $line 1]
                if {$words != 2 || ![number $value]} {
                    error "pattern: $path:$number: $keyword needs one number"
                }
                if {$keyword eq "window" && (![string is integer -strict $value] || $value < 0 || $value > 63)} {
                    error "pattern: $path:$number: window is 0 to 63"
                }
                dict set result $keyword $value
            }
            lead {
                set value [lindex $line 1]
                if {$words != 2 || ![number $value] || $value < 0 || $value > 45} {
                    error "pattern: $path:$number: lead is 0 to 45 ns before clk rises"
                }
                set lead $value
            }
            reset {
                set count [lindex $line 1]
                if {$words != 2 || ![string is integer -strict $count] || $count < 1} {
                    error "pattern: $path:$number: reset needs a count of cycles"
                }
                for {set i 0} {$i < $count} {incr i} {
                    dict lappend result cycles [dict create reset 1 weights {0 0 0 0 0 0 0 0} inputs {0 0 0 0 0 0 0 0} lead $lead]
                }
            }
            cycle {
                if {$words != 3} {
                    error "pattern: $path:$number: cycle needs a list of weights and a list of inputs"
                }
                lassign [lrange $line 1 2] weights inputs
                if {[llength $weights] != 8 || [llength $inputs] != 8} {
                    error "pattern: $path:$number: eight weights and eight inputs"
                }
                foreach w $weights {
                    if {![string is integer -strict $w] || $w < -3 || $w > 3} {
                        error "pattern: $path:$number: weight $w is not in -3..3"
                    }
                }
                foreach v $inputs {
                    if {![number $v] || abs($v) > 0.3 + 1e-9} {
                        error "pattern: $path:$number: input $v is not within +/-0.3 V"
                    }
                }
                dict lappend result cycles [dict create reset 0 weights $weights inputs $inputs lead $lead]
            }
            default {
                error "pattern: $path:$number: unknown keyword $keyword"
            }
        }
    }
    foreach key {threshold window} {
        if {[dict get $result $key] eq ""} {
            error "pattern: $path: no $key"
        }
    }
    if {[llength [dict get $result cycles]] == 0} {
        error "pattern: $path: no cycles"
    }
    return $result
}

# ideal single-cycle output, Cu/Cf = 1/7
proc pattern::ideal {cycle} {
    set sum 0.0
    foreach w [dict get $cycle weights] v [dict get $cycle inputs] {
        set sum [expr {$sum + $w * $v}]
    }
    expr {$sum / 7.0}
}

# The sequencer's rule, cycle by cycle, on the ideal sums: for cycle j the
# held output judged at its strobe, whether that strobe was enabled, the fire
# flag after its seqclk, and whether Cf is cleared in its reset window. rst_n
# falls 45 ns ahead of a reset cycle and clears cmp_en at once, so that
# cycle's strobe is off.
proc pattern::expect {pattern} {
    set threshold [dict get $pattern threshold]
    set window [dict get $pattern window]
    set armed 0
    set enabled 0
    set count 0
    set held 0.0
    set rows {}
    foreach cycle [dict get $pattern cycles] {
        set judged $held
        set strobed $enabled
        set fire 0
        if {[dict get $cycle reset]} {
            set strobed 0
            set armed 0
            set enabled 0
            set count 0
            set clear 1
        } elseif {!$armed} {
            set armed 1
            set enabled 1
            set count 1
            set clear 1
        } else {
            set fire [expr {$enabled && $held > $threshold}]
            set clear [expr {$fire || ($window != 0 && $count >= $window)}]
            if {$clear} {
                set count 1
            } elseif {$count < 63} {
                incr count
            }
        }
        if {$clear} {
            set held [ideal $cycle]
        } else {
            set held [expr {$held + [ideal $cycle]}]
        }
        lappend rows [dict create judged $judged strobed $strobed fire $fire clear $clear after $held]
    }
    return $rows
}
