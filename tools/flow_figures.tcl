# Figures of the sequencer's routed design:
# tclsh tools/flow_figures.tcl SLACK_REPORT ROUTE_METRICS

namespace eval flow {
    variable corners {slow fast}
    variable checks {setup hold}
    # OpenSTA gives about 1e30 where no path is timed
    variable untimed_ns 1000.0
}

# lines "slack CORNER CHECK NS" written by flow/timing.tcl; every corner and
# check exactly once, as a dict keyed by "CORNER CHECK"
proc flow::read_slacks {path} {
    variable corners
    variable checks
    variable untimed_ns
    if {![file exists $path]} {
        error "flow: no slack report $path"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set slacks {}
    foreach line [split $text \n] {
        if {![regexp {^slack\s} $line]} continue
        if {![regexp {^slack (\S+) (\S+) (-?[0-9]+\.[0-9]+)$} [string trim $line] -> corner check value]
                || $corner ni $corners || $check ni $checks} {
            error "flow: garbled line in $path: $line"
        }
        if {abs($value) >= $untimed_ns} {
            error "flow: no path timed for $check at the $corner corner in $path"
        }
        if {[dict exists $slacks "$corner $check"]} {
            error "flow: $corner $check slack given twice in $path"
        }
        dict set slacks "$corner $check" $value
    }
    foreach corner $corners {
        foreach check $checks {
            if {![dict exists $slacks "$corner $check"]} {
                error "flow: no $check slack at the $corner corner in $path"
            }
        }
    }
    return $slacks
}

# the flow's own count of violations left after detailed routing
proc flow::read_violations {path} {
    if {![file exists $path]} {
        error "flow: no routing metrics $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set matches [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $matches] != 2} {
        error "flow: no single count of routing violations in $path"
    }
    set count [lindex $matches 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow: garbled count of routing violations in $path: $count"
    }
    return $count
}

proc flow::worst {slacks check} {
    variable corners
    set worst ""
    foreach corner $corners {
        set value [dict get $slacks "$corner $check"]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc flow::main {arguments} {
    variable corners
    if {[llength $arguments] != 2} {
        error "usage: tclsh tools/flow_figures.tcl SLACK_REPORT ROUTE_METRICS"
    }
    lassign $arguments slack_path route_path
    set slacks [read_slacks $slack_path]
    set violations [read_violations $route_path]

    foreach corner $corners {
        foreach check {setup hold} {
            puts [format "%s_slack_%s_ns = %.3f" $check $corner [dict get $slacks "$corner $check"]]
        }
    }
    puts [format "setup_slack_ns = %.3f" [worst $slacks setup]]
    puts [format "hold_slack_ns = %.3f" [worst $slacks hold]]
    puts "route_violations = $violations"
}

if {[info exists argv0] && [file tail $argv0] eq "flow_figures.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
