package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc run_flow_figures {slacks route} {
    global root cases
    set status [catch {exec tclsh [file join $root tools flow_figures.tcl] \
                           [file join $cases $slacks] [file join $cases $route] 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {return none}
    return $value
}

proc figures {output} {
    list [figure $output setup_slack_ns] [figure $output hold_slack_ns] [figure $output route_violations]
}

test known-report {setup from the slow corner, hold from the fast one, violations from the route metrics} -body {
    lassign [run_flow_figures flow_slack.rpt flow_route.json] status output
    list $status {*}[figures $output]
} -result {0 1.857 0.291 3}

test other-corner-worse {a negative setup slack at the fast corner and hold at the slow one, lines in the other order} -body {
    lassign [run_flow_figures flow_slack_fast_worse.rpt flow_route_clean.json] status output
    list $status {*}[figures $output]
} -result {0 -0.250 0.075 0}

test each-corner {each corner's slacks are printed beside the worse} -body {
    lassign [run_flow_figures flow_slack_fast_worse.rpt flow_route_clean.json] status output
    list [figure $output setup_slack_fast_ns] [figure $output setup_slack_slow_ns] \
        [figure $output hold_slack_fast_ns] [figure $output hold_slack_slow_ns]
} -result {-0.250 4.020 2.104 0.075}

test missing-slack-report {no slack report fails} -body {
    lassign [run_flow_figures no_such.rpt flow_route.json] status output
    list $status [figure $output setup_slack_ns] [regexp {no slack report} $output]
} -result {1 none 1}

test missing-route-metrics {no route metrics fails} -body {
    lassign [run_flow_figures flow_slack.rpt no_such.json] status output
    list $status [figure $output route_violations] [regexp {no routing metrics} $output]
} -result {1 none 1}

test missing-corner {a report without the fast corner's hold slack fails} -body {
    lassign [run_flow_figures flow_slack_no_fast_hold.rpt flow_route.json] status output
    list $status [figure $output hold_slack_ns] [regexp {no hold slack at the fast corner} $output]
} -result {1 none 1}

test garbled-slack {a slack that is not a number fails} -body {
    lassign [run_flow_figures flow_slack_garbled.rpt flow_route.json] status output
    list $status [figure $output setup_slack_ns] [regexp {garbled line} $output]
} -result {1 none 1}

test untimed {the slack that OpenSTA gives where no path is timed fails} -body {
    lassign [run_flow_figures flow_slack_untimed.rpt flow_route.json] status output
    list $status [figure $output setup_slack_ns] [regexp {no path timed for setup at the slow corner} $output]
} -result {1 none 1}

test no-violation-count {route metrics without the count of violations fail} -body {
    lassign [run_flow_figures flow_slack.rpt flow_route_no_count.json] status output
    list $status [figure $output route_violations] [regexp {no single count} $output]
} -result {1 none 1}

test swapped-files {a route metrics file given as the slack report fails} -body {
    lassign [run_flow_figures flow_route.json flow_slack.rpt] status output
    list $status [figure $output setup_slack_ns]
} -result {1 none}

cleanupTests
