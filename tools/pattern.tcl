# Reading of the cycle patterns shared by the deck writer and the post-processors.

namespace eval pattern {}

# cycle timing of the decks, in ns
set pattern::start_ns 100.0
set pattern::period_ns 100.0
set pattern::change_ns 45.0
set pattern::fire_ns 40.0
# a deck ends this far into the idle cycle, past its strobe and fire_ns
set pattern::tail_ns 50.0
set pattern::full_scale 1.0

# a finite number; Tcl reads nan and inf as doubles
proc pattern::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc pattern::weight {w0 w1 sgn} {
    set magnitude [expr {$w0 + 2 * $w1}]
    expr {$sgn ? -$magnitude : $magnitude}
}

# A pattern file holds lines of keyword and values. A cycle line carries eight
# signed weights (-3..3), eight differential inputs in volts and an optional
# tag, and a repeat line the same after a count of cycles. The tags are near
# (the decision on its output is judged against the held output, not the
# ideal sum) and chop (its held output is printed). The settings
# threshold, window, cm (input common mode from vcm) and lead hold for the
# cycles after them; stretch lengthens the low half of the next cycle only;
# start, before the first cycle, is the first clk rise.
proc pattern::read {path} {
    if {![file readable $path]} {
        error "pattern: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set result [dict create title "" threshold "" window "" start $pattern::start_ns cycles {}]
    set threshold ""
    set window ""
    set lead $pattern::change_ns
    set cm 0.0
    set stretch 0.0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} words] || $words == 0} {
            error "pattern: $path:$number: unreadable line"
        }
        set keyword [lindex $line 0]
        set value [lindex $line 1]
        if {$keyword in {threshold window lead cm stretch start} && ($words != 2 || ![number $value])} {
            error "pattern: $path:$number: $keyword needs one number"
        }
        switch -- $keyword {
            title {
                dict set result title [join [lrange $line 1 end]]
            }
            threshold {
                if {$value < 0.05 || $value > 0.9} {
                    error "pattern: $path:$number: threshold is 0.05 to 0.9 V"
                }
                set threshold $value
            }
            window {
                if {![string is integer -strict $value] || $value < 0 || $value > 63} {
                    error "pattern: $path:$number: window is 0 to 63"
                }
                set window $value
            }
            lead {
                if {$value < 0 || $value > 45} {
                    error "pattern: $path:$number: lead is 0 to 45 ns before clk rises"
                }
                set lead $value
            }
            cm {
                if {abs($value) > 0.05 + 1e-9} {
                    error "pattern: $path:$number: cm is within 50 mV of vcm"
                }
                set cm $value
            }
            stretch {
                if {$value < 0 || $value > 1000} {
                    error "pattern: $path:$number: stretch is 0 to 1000 ns"
                }
                set stretch $value
            }
            start {
                if {[llength [dict get $result cycles]]} {
                    error "pattern: $path:$number: start comes before the first cycle"
                }
                if {$value < 10 || $value > 1000} {
                    error "pattern: $path:$number: start is 10 to 1000 ns"
                }
                dict set result start $value
            }
            reset - cycle - repeat {
                if {$threshold eq "" || $window eq ""} {
                    error "pattern: $path:$number: threshold and window come before the first cycle"
                }
                set base [dict create reset 0 weights {0 0 0 0 0 0 0 0} inputs {0 0 0 0 0 0 0 0} \
                              lead $lead cm $cm stretch $stretch threshold $threshold window $window tag ""]
                set stretch 0.0
                if {$keyword eq "reset"} {
                    if {$words != 2 || ![string is integer -strict $value] || $value < 1} {
                        error "pattern: $path:$number: reset needs a count of cycles"
                    }
                    dict set base reset 1
                    for {set i 0} {$i < $value} {incr i} {
                        dict lappend result cycles $base
                    }
                    continue
                }
                set times 1
                if {$keyword eq "repeat"} {
                    set times $value
                    if {![string is integer -strict $times] || $times < 1} {
                        error "pattern: $path:$number: repeat needs a count of cycles"
                    }
                    set line [lreplace $line 1 1]
                    incr words -1
                }
                if {$words != 3 && $words != 4} {
                    error "pattern: $path:$number: cycle needs a list of weights, a list of inputs and an optional tag"
                }
                lassign [lrange $line 1 3] weights inputs tag
                if {$tag ni {"" near chop}} {
                    error "pattern: $path:$number: unknown tag $tag"
                }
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
                dict set base weights $weights
                dict set base inputs $inputs
                dict set base tag $tag
                for {set i 0} {$i < $times} {incr i} {
                    dict lappend result cycles $base
                }
            }
            default {
                error "pattern: $path:$number: unknown keyword $keyword"
            }
        }
    }
    set cycles [dict get $result cycles]
    if {[llength $cycles] == 0} {
        error "pattern: $path: no cycles"
    }
    dict set result threshold [dict get [lindex $cycles 0] threshold]
    dict set result window [dict get [lindex $cycles 0] window]

    # a near decision must not change what follows, so every cycle clears
    set k 0
    foreach cycle $cycles {
        if {[dict get $cycle tag] eq "near"} {
            set next [lindex $cycles [expr {$k + 1}]]
            if {[dict get $cycle window] != 1 || ($next ne "" && [dict get $next window] != 1)} {
                error "pattern: $path: a near cycle and the one after it need window 1"
            }
        }
        incr k
    }
    return $result
}

# the idle cycle that every deck adds after the pattern, to show its last output
proc pattern::idle {pattern} {
    set last [lindex [dict get $pattern cycles] end]
    dict create reset 0 weights {0 0 0 0 0 0 0 0} inputs {0 0 0 0 0 0 0 0} lead $pattern::change_ns \
        cm 0.0 stretch 0.0 threshold [dict get $last threshold] window [dict get $last window] tag ""
}

# clk rising edge of every cycle and of the idle one, in ns
proc pattern::starts {pattern} {
    set time [dict get $pattern start]
    set starts {}
    foreach cycle [concat [dict get $pattern cycles] [list [idle $pattern]]] {
        lappend starts $time
        set time [expr {$time + $pattern::period_ns + [dict get $cycle stretch]}]
    }
    lappend starts $time
    return $starts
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
# held output judged at its strobe, whether that strobe was enabled, the
# threshold it used, the fire flag after its seqclk, and whether Cf is cleared
# in its reset window. rst_n falls ahead of a reset cycle and clears cmp_en at
# once, so that cycle's strobe is off.
proc pattern::expect {pattern} {
    set armed 0
    set enabled 0
    set count 0
    set held 0.0
    set threshold [dict get $pattern threshold]
    set near 0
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
            set window [dict get $cycle window]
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
        lappend rows [dict create judged $judged strobed $strobed threshold $threshold near $near \
                          fire $fire clear $clear after $held]
        set threshold [dict get $cycle threshold]
        set near [expr {[dict get $cycle tag] eq "near"}]
    }
    return $rows
}
