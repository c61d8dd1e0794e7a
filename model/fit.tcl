# Parameters of rtl/palmac_model.sv from block runs, and the comparison of
# the model's held outputs with a transistor run.

namespace eval fit {
    # phase 2 of a 100 ns cycle as palmac_model counts it, from 2 ns after
    # clk falls to clk rising
    variable phase2_ns 48.0
    # Ctop/Cf: the 24 top-plate units of a side and their parasitics over
    # the 7 units of Cf (noise gain less one)
    variable top_ratio 3.7
    # share of the step between which the tail of a stretched phase 2 is fitted
    variable tail_high 0.03
    variable tail_low 0.001
}

proc fit::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# the last "name = number" line of a log
proc fit::figure {text name} {
    set found ""
    foreach {line value} [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text] {
        set found $value
    }
    if {$found eq ""} {
        error "fit: the run printed no $name"
    }
    if {![finite $found]} {
        error "fit: $name is not a number: $found"
    }
    return $found
}

# least-squares line through x y pairs: slope and intercept
proc fit::line {points} {
    lassign [cycles::sums $points] n sx sy sxx sxy
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $spread <= 1e-12 * $n * $sxx} {
        error "fit: fewer than two distinct points for a line"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    list $slope [expr {($sy - $slope * $sx) / $n}]
}

# settled share of a transfer at the end of phase 2
proc fit::settled {tau} {
    variable phase2_ns
    if {![finite $tau] || $tau <= 0} {
        error "fit: the time constant must be positive, not $tau"
    }
    expr {1.0 - exp(-$phase2_ns * 1e-9 / $tau)}
}

# OTA offset at the output each cycle, from the input-referred offsets in
# the two chop states (V). The chopped half reverses every cycle, so the held
# output moves by (2 + Ctop/Cf) times it.
proc fit::ota {first flipped} {
    variable top_ratio
    foreach value [list $first $flipped] {
        if {![finite $value]} {
            error "fit: OTA offset is not a number: $value"
        }
    }
    expr {(2.0 + $top_ratio) * ($first - $flipped) / 2.0}
}

# Share of that output offset in a transfer onto a cleared Cf. The reset
# shares the transfer's chop state, so x starts at the offset and the
# transfer adds (1 + Ctop/Cf) times the chopped half, with no flip.
proc fit::first_share {} {
    variable top_ratio
    expr {(1.0 + $top_ratio) / (2.0 + $top_ratio)}
}

# Single-cycle transfers onto a cleared integrator, as triples of ideal
# output, held output and chop sign (+1 or -1), with the OTA term of a
# first cycle taken out. The gain error is the slope of their straight line less the share
# that settles, so that the model does not count settling twice. The offset
# is the mean of the transfers whose sum is zero, since the ends of full
# scale compress unequally and would pull the line's intercept away from
# the charge that a cycle injects. That charge depends on whether each
# input's switches are through, crossed or parked, so the zero sums should
# cover all three alike.
proc fit::transfers {triples ota_offset tau} {
    set points {}
    set zero {}
    foreach triple $triples {
        if {[llength $triple] != 3} {
            error "fit: a transfer needs ideal, held and chop sign: $triple"
        }
        lassign $triple ideal held sign
        if {![finite $ideal] || ![finite $held] || $sign ni {1 -1}} {
            error "fit: garbled transfer: $triple"
        }
        set corrected [expr {$held - $sign * $ota_offset * [first_share]}]
        lappend points $ideal $corrected
        if {abs($ideal) < 1e-9} {
            lappend zero $corrected
        }
    }
    if {![llength $zero]} {
        error "fit: no transfer of a zero sum for the offset"
    }
    set slope [lindex [line $points] 0]
    list [expr {$slope / [settled $tau] - 1.0}] [expr {[tcl::mathop::+ {*}$zero] / [llength $zero]}]
}

# Time constant of the tail of a step, from rows of time (s) and output
# (V) through phase 2, the first at its start: the log of the share still
# to go is fitted between tail_high and tail_low of the step, against the
# mean of the last 5 ns.
proc fit::tau {rows} {
    variable tail_high
    variable tail_low
    if {[llength $rows] < 10} {
        error "fit: too few samples of the step"
    }
    foreach row $rows {
        if {[llength $row] != 2 || ![finite [lindex $row 0]] || ![finite [lindex $row 1]]} {
            error "fit: garbled step sample: $row"
        }
    }
    set end [lindex $rows end 0]
    set sum 0.0
    set count 0
    foreach row $rows {
        if {[lindex $row 0] >= $end - 5e-9} {
            set sum [expr {$sum + [lindex $row 1]}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set step [expr {$final - [lindex $rows 0 1]}]
    if {abs($step) < 0.05} {
        error "fit: the step is too small to time ([format %.4f $step] V)"
    }

    # the tail from its first entry below tail_high to its first below tail_low
    set points {}
    set inside 0
    foreach row $rows {
        lassign $row time value
        set share [expr {($final - $value) / $step}]
        if {!$inside && $share < $tail_high && $share > 0} {
            set inside 1
        }
        if {$inside} {
            if {$share <= $tail_low} break
            if {$share <= 0} {
                error "fit: the step overshoots inside its tail"
            }
            lappend points $time [expr {log($share)}]
        }
    }
    if {[llength $points] < 8} {
        error "fit: the step has no tail between [expr {100 * $tail_high}] and [expr {100 * $tail_low}] % to fit"
    }
    set slope [lindex [line $points] 0]
    if {$slope >= 0} {
        error "fit: the tail of the step does not decay"
    }
    expr {-1.0 / $slope}
}

# Leak a cycle from runs of idle cycles, each a list of the held outputs
# (the first held before the run) and a list of the chop sign of each idle
# transfer. Every step is h(k+1) - h(k) - sign ota_offset = -leak h(k) + c,
# and the line through all of them gives the leak and c, the charge that
# an idle cycle adds whatever the sum. Runs at sums of both signs keep c
# out of the leak.
proc fit::leak {runs ota_offset} {
    set points {}
    foreach run $runs {
        lassign $run held signs
        if {[llength $held] < 2 || [llength $signs] != [llength $held] - 1} {
            error "fit: a hold needs an idle cycle and a chop sign for each"
        }
        foreach value $held {
            if {![finite $value]} {
                error "fit: garbled held output: $value"
            }
        }
        foreach before [lrange $held 0 end-1] after [lrange $held 1 end] sign $signs {
            if {$sign ni {1 -1}} {
                error "fit: chop sign $sign is not 1 or -1"
            }
            lappend points $before [expr {$after - $before - $sign * $ota_offset}]
        }
    }
    set low ""
    set high ""
    foreach {before step} $points {
        if {$low eq "" || $before < $low} {set low $before}
        if {$high eq "" || $before > $high} {set high $before}
    }
    if {$low eq "" || $high - $low < 0.1} {
        error "fit: the held sums span too little to show a leak"
    }
    lassign [line $points] slope intercept
    list [expr {-$slope}] $intercept
}

# Largest difference of held outputs, model against transistors, in percent
# of 1 V, over the cycles where the transistors' strobe came (others are
# ""), and the cycle where it is.
proc fit::compare {model column} {
    if {[llength $model] != [llength $column]} {
        error "fit: [llength $model] model outputs against [llength $column] transistor outputs"
    }
    set worst ""
    set where ""
    set k 0
    foreach m $model c $column {
        if {$c ne ""} {
            if {![finite $m] || ![finite $c]} {
                error "fit: garbled output in cycle $k: $m, $c"
            }
            set difference [expr {100.0 * abs($m - $c)}]
            if {$worst eq "" || $difference > $worst} {
                set worst $difference
                set where $k
            }
        }
        incr k
    }
    if {$worst eq ""} {
        error "fit: the transistor run has no strobe to compare"
    }
    list $worst $where
}

# cycles whose fire flag differs
proc fit::mismatches {model column} {
    if {[llength $model] != [llength $column]} {
        error "fit: [llength $model] model firings against [llength $column] transistor firings"
    }
    set cycles {}
    set k 0
    foreach m $model c $column {
        if {$m ni {0 1} || $c ni {0 1}} {
            error "fit: garbled fire flag in cycle $k: $m, $c"
        }
        if {$m != $c} {lappend cycles $k}
        incr k
    }
    return $cycles
}
