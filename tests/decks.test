package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the control block of a bench deck, to be run on ideal sources that stand
# in for the circuit
proc control {deck} {
    set channel [open [file join $::root benches $deck]]
    set text [read $channel]
    close $channel
    if {![regexp {(?s)\n(\.control\n.*?\n\.endc)\n} $text -> block]} {
        error "no control block in $deck"
    }
    return $block
}

proc spice {name circuit block} {
    set dir [file join $::root build tests decks]
    file mkdir $dir
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "synthetic $name\n$circuit\n$block\n.end"
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {
        error "no $name in the output"
    }
    return $value
}

proc pwl {points} {
    return "pwl([join $points])"
}

# Twelve cycles of the thresh deck from 20 ns: the strobe from 10 to 16 ns
# into each, seqclk rising at 16 ns, and dec high in odd cycles and low in
# even ones, each change lead ns before seqclk. A cycle listed in stuck
# keeps the decision before it.
proc thresh_circuit {lead stuck} {
    set strobe {0 0}
    set seqclk {0 0}
    set dec {0 0}
    set level 0
    for {set k 1} {$k <= 12} {incr k} {
        set start [expr {100 * ($k - 1) + 20}]
        foreach {edge low high} [list 10 0 1.8 16 1.8 0] {
            set t [expr {$start + $edge}]
            lappend strobe ${t}n $low [expr {$t + 0.1}]n $high
        }
        set t [expr {$start + 15.95}]
        lappend seqclk ${t}n 0 [expr {$t + 0.1}]n 1.8 [expr {$t + 40}]n 1.8 [expr {$t + 40.1}]n 0
        if {$k ni $stuck} {
            set t [expr {$start + 16 - $lead - 0.05}]
            set next [expr {$k % 2 ? 1.8 : 0}]
            lappend dec ${t}n $level [expr {$t + 0.1}]n $next
            set level $next
        }
    }
    join [list "vsup vdd 0 1.8" "vstrobe strobe 0 [pwl $strobe]" "vseq seqclk 0 [pwl $seqclk]" \
              "vdec dec 0 [pwl $dec]"] \n
}

proc thresh {name lead {stuck {}}} {
    set output [spice $name [thresh_circuit $lead $stuck] [control thresh.sp]]
    list [format %.2f [figure $output decision_lead_ns]] [figure $output threshold_misses]
}

test thresh-lead {decisions 3 ns ahead of seqclk lead by 3 ns, with no miss} -body {
    thresh lead 3
} -result {3.00 0}

test thresh-lead-late {a decision after seqclk gives a negative lead} -body {
    thresh late -2
} -result {-2.00 0}

test thresh-lead-missing {a cycle whose decision never comes fails the lead and is a miss} -body {
    thresh missing 3 7
} -result {-1.00 1}

cleanupTests
