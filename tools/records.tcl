# Figures of the model's long records: the fitted parameters of a model run,
# the linearity of single-input sweeps, and a fitted run against the ideal one.

namespace eval records {
    # printed figure of the model bench, its plusarg and the factor between them
    variable parameters {
        gain_error_pct gain_error  0.01
        offset_mv      offset      0.001
        tau_ns         tau         1e-9
        leak_pct       leak        0.01
        ota_offset_mv  ota_offset  0.001
        comp_offset_mv comp_offset 0.001
        hold_charge_mv hold_charge 0.001
    }
}

proc records::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc records::slurp {path} {
    if {![file readable $path]} {
        error "records: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the plusargs of the model from the log of a model run; the last printed
# value of each figure counts
proc records::parameters {text {source "the log"}} {
    variable parameters
    set result [dict create]
    foreach {figure plusarg scale} $parameters {
        set found ""
        foreach {line value} [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S*)\\s*$" $text] {
            set found $value
        }
        if {$found eq ""} {
            error "records: $source prints no $figure"
        }
        if {![number $found]} {
            error "records: $figure in $source is not a number: $found"
        }
        dict set result $plusarg [expr {$found * $scale}]
    }
    if {[dict get $result tau] <= 0} {
        error "records: tau_ns in $source is not positive"
    }
    return $result
}

# the fitted parameters of one corner, from the folder that signoff sim
# wrote with --out RUNS/model-CORNER
proc records::corner {runs corner} {
    set folder [file join $runs model-$corner]
    if {![file isdirectory $folder]} {
        error "records: no model run at $corner ($folder)"
    }
    set logs [glob -nocomplain -directory [file join $folder spec model] */command.log]
    if {[llength $logs] != 1} {
        error "records: [llength $logs] command logs of the model bench in $folder, not one"
    }
    parameters [slurp [lindex $logs 0]] [lindex $logs 0]
}

# cycle lines of palmac_model_run: held outputs, fire flags and whether the
# running sum went below the floor at any point
proc records::run_output {text cycles} {
    if {[regexp -line {^.*error:.*$} $text message]} {
        error "records: $message"
    }
    set held {}
    set fires {}
    set floor 0
    foreach {line k value fire below} [regexp -all -inline -line {^cycle (\d+) held (\S+) fire (\S+) floor (\S+)$} $text] {
        if {$k != [llength $held]} {
            error "records: cycle $k printed out of order"
        }
        if {![number $value] || $fire ni {0 1} || $below ni {0 1}} {
            error "records: garbled cycle: $line"
        }
        lappend held $value
        lappend fires $fire
        set floor [expr {$floor || $below}]
    }
    if {[llength $held] != $cycles} {
        error "records: [llength $held] of $cycles cycles printed"
    }
    list $held $fires $floor
}

# End-point line of a sweep of x y pairs, x ascending. Returns the gain error
# in percent against the ideal slope and the largest distance from the line
# in percent of 1 V. A zero ideal slope has no gain error ("").
proc records::linearity {points ideal_slope} {
    if {[llength $points] < 6 || [llength $points] % 2} {
        error "records: a sweep needs at least three x y pairs"
    }
    foreach value $points {
        if {![number $value]} {
            error "records: garbled sweep point: $value"
        }
    }
    lassign [lrange $points 0 1] x0 y0
    lassign [lrange $points end-1 end] x1 y1
    if {$x1 <= $x0} {
        error "records: the sweep does not rise in x"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set inl 0.0
    foreach {x y} $points {
        set distance [expr {100.0 * abs($y - $y0 - $slope * ($x - $x0))}]
        if {$distance > $inl} {
            set inl $distance
        }
    }
    set gain [expr {$ideal_slope == 0 ? "" : 100.0 * ($slope / $ideal_slope - 1.0)}]
    list $gain $inl
}

# Worst of a figure over labelled values, by magnitude; empty values are
# passed over. Returns the value and its label.
proc records::worst {labelled} {
    set worst ""
    set where ""
    foreach {label value} $labelled {
        if {$value eq ""} continue
        if {![number $value]} {
            error "records: garbled figure at $label: $value"
        }
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set where $label
        }
    }
    if {$worst eq ""} {
        error "records: no figure to take the worst of"
    }
    list $worst $where
}

# A fitted run against the ideal one, cycle by cycle: the number of cycles
# whose fire flags differ, the first of them ("" for none), and the largest
# difference of the held running sum (V, fitted less ideal, signed) with its
# cycle.
proc records::compare {fitted ideal} {
    lassign $fitted fitted_held fitted_fires
    lassign $ideal ideal_held ideal_fires
    set cycles [llength $ideal_held]
    if {$cycles == 0} {
        error "records: no cycles to compare"
    }
    foreach list [list $fitted_held $fitted_fires $ideal_fires] {
        if {[llength $list] != $cycles} {
            error "records: the runs to compare differ in length"
        }
    }
    set differing 0
    set first ""
    set largest 0.0
    set where 0
    set k 0
    foreach f $fitted_held i $ideal_held ff $fitted_fires fi $ideal_fires {
        if {![number $f] || ![number $i] || $ff ni {0 1} || $fi ni {0 1}} {
            error "records: garbled cycle $k: $f $ff, $i $fi"
        }
        if {$ff != $fi} {
            incr differing
            if {$first eq ""} {
                set first $k
            }
        }
        if {abs($f - $i) > abs($largest)} {
            set largest [expr {$f - $i}]
            set where $k
        }
        incr k
    }
    list $differing $first $largest $where
}
