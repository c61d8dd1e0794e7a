# Long records of palmac_model at the fitted parameters of each corner:
#   tclsh tb/model_records.tcl RUNS WORK
# RUNS holds the model bench's run folders (model-tt, model-ss_cold, ...) and
# WORK takes the stimuli and the Icarus logs.

set records_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $records_root tools pattern.tcl]
source [file join $records_root tools records.tcl]

namespace eval sweep {
    variable root $records_root
    variable corners {tt ss_cold ss_hot ff_hot}
    variable reset_cycles 4

    # single-input sweeps
    variable steps 21
    variable span 0.3

    # accumulate and fire
    variable thresholds {0.1 0.4 0.8}
    variable window 63
    variable windows 20
    variable seed 20261225
    variable floor -1.03
    # a cycle whose ideal running sum would end below this is given with its
    # inputs negated, to keep the sum off the floor as a user must
    variable guard -0.9
}

# palmac_model takes differential inputs alone, so no common mode is given
proc sweep::cycle {reset window threshold lead weights inputs} {
    dict create reset $reset window $window threshold $threshold lead $lead weights $weights \
        inputs $inputs cm 0.0 stretch 0.0 tag ""
}

proc sweep::resets {window threshold} {
    variable reset_cycles
    set cycles {}
    for {set k 0} {$k < $reset_cycles} {incr k} {
        lappend cycles [cycle 1 $window $threshold $pattern::change_ns {0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0}]
    }
    return $cycles
}

proc sweep::input {v} {
    format %.4f $v
}

# Every input over every weight, the other inputs at zero. Window 1 clears
# the integrator in every cycle, so each output is one transfer. Returns the
# pattern and a list of input, weight and first cycle of each sweep.
proc sweep::linearity_pattern {} {
    variable steps
    variable span
    set threshold 0.8
    set cycles [resets 1 $threshold]
    set sweeps {}
    for {set i 0} {$i < 8} {incr i} {
        for {set w -3} {$w <= 3} {incr w} {
            lappend sweeps $i $w [llength $cycles]
            for {set s 0} {$s < $steps} {incr s} {
                set weights [lreplace {0 0 0 0 0 0 0 0} $i $i $w]
                set v [input [expr {-$span + 2.0 * $span * $s / ($steps - 1)}]]
                set inputs [lreplace {0 0 0 0 0 0 0 0} $i $i $v]
                lappend cycles [cycle 0 1 $threshold $pattern::change_ns $weights $inputs]
            }
        }
    }
    list [dict create threshold $threshold window 1 cycles $cycles] $sweeps
}

# uniform integer from low to high
proc sweep::pick {low high} {
    expr {$low + int(rand() * ($high - $low + 1))}
}

# Seeded random inputs and weights over whole windows, at one threshold.
# Inputs arrive from 1 to 45 ns ahead of clk rising, across the time that
# the column allows them to change. The running sum of the ideal column is
# followed with the sequencer's rule, as pattern::expect gives it.
proc sweep::fire_pattern {threshold seed} {
    variable window
    variable windows
    variable guard
    expr {srand($seed)}
    set cycles [resets $window $threshold]
    set armed 0
    set count 0
    set held 0.0
    for {set k 0} {$k < $window * $windows} {incr k} {
        set weights {}
        set inputs {}
        for {set i 0} {$i < 8} {incr i} {
            lappend weights [pick -3 3]
            lappend inputs [input [expr {[pick -300 300] / 1000.0}]]
        }
        set lead [format %.2f [expr {[pick 100 4500] / 100.0}]]
        set next [cycle 0 $window $threshold $lead $weights $inputs]

        if {!$armed} {
            set armed 1
            set clear 1
            set count 1
        } else {
            set clear [expr {$held > $threshold || $count >= $window}]
            if {$clear} {
                set count 1
            } elseif {$count < 63} {
                incr count
            }
        }
        set start [expr {$clear ? 0.0 : $held}]
        if {$start + [pattern::ideal $next] < $guard} {
            dict set next inputs [lmap v $inputs {input [expr {-$v}]}]
        }
        set held [expr {$start + [pattern::ideal $next]}]
        lappend cycles $next
    }
    dict create threshold $threshold window $window cycles $cycles
}

proc sweep::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# palmac_model in Icarus through tb/palmac_model_run.sv, on a pattern and the
# idle cycle after it
proc sweep::icarus {vvp stimulus log pattern parameters} {
    set lines {}
    set cycles [concat [dict get $pattern cycles] [list [pattern::idle $pattern]]]
    foreach cycle $cycles {
        lappend lines [join [list [dict get $cycle reset] [dict get $cycle window] [dict get $cycle threshold] \
                                 [dict get $cycle lead] {*}[dict get $cycle weights] {*}[dict get $cycle inputs]]]
    }
    write $stimulus "[join $lines \n]\n"
    set arguments [list +stimulus=$stimulus]
    dict for {name value} $parameters {
        lappend arguments +$name=[format %.9g $value]
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        error "sweep: vvp failed on $stimulus: $output"
    }
    write $log $output
    records::run_output $output [llength $cycles]
}

# gain error and INL of every sweep, labelled by input and weight
proc sweep::linearity {held sweeps} {
    variable steps
    variable span
    set gains {}
    set inls {}
    foreach {i w first} $sweeps {
        set points {}
        for {set s 0} {$s < $steps} {incr s} {
            set v [expr {-$span + 2.0 * $span * $s / ($steps - 1)}]
            lappend points $v [lindex $held [expr {$first + $s + 1}]]
        }
        lassign [records::linearity $points [expr {$w / 7.0}]] gain inl
        set label [format "input %d weight %+d" $i $w]
        lappend gains $label $gain
        lappend inls $label $inl
    }
    list $gains $inls
}

# The ideal run must follow the sequencer's rule on the ideal sums, so that a
# fault of the bench is not read as one of the fitted parameters.
proc sweep::check_ideal {pattern held fires} {
    set k 0
    foreach row [pattern::expect $pattern] {
        if {abs([lindex $held $k] - [dict get $row judged]) > 2e-6 || [lindex $fires $k] != [dict get $row fire]} {
            error "sweep: the ideal model leaves the sequencer's rule in cycle $k\
                   (held [lindex $held $k], fire [lindex $fires $k]; expected [dict get $row judged], [dict get $row fire])"
        }
        incr k
    }
}

proc sweep::check_linearity {held sweeps} {
    variable steps
    variable span
    foreach {i w first} $sweeps {
        for {set s 0} {$s < $steps} {incr s} {
            set v [expr {-$span + 2.0 * $span * $s / ($steps - 1)}]
            set out [lindex $held [expr {$first + $s + 1}]]
            if {abs($out - $w * $v / 7.0) > 2e-6} {
                error "sweep: the ideal model gives $out V for weight $w at $v V on input $i"
            }
        }
    }
}

proc sweep::main {runs work} {
    variable root
    variable corners
    variable thresholds
    variable seed
    variable window
    variable windows
    variable steps
    variable span
    variable reset_cycles
    variable floor

    # every corner's parameters before any run, so a missing one stops it
    set fitted [dict create]
    foreach corner $corners {
        dict set fitted $corner [records::corner $runs $corner]
    }

    file mkdir $work
    set vvp [file join $work palmac_model_run.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp -s palmac_model_run \
                    [file join $root rtl palmac_model.sv] [file join $root rtl palmac_seq.sv] \
                    [file join $root tb palmac_model_run.sv] 2>@1} message]} {
        error "sweep: iverilog failed: $message"
    }

    # ideal runs
    lassign [linearity_pattern] linear sweeps
    set stimulus [file join $work linearity.txt]
    lassign [icarus $vvp $stimulus [file join $work ideal_linearity.log] $linear {}] held
    check_linearity $held $sweeps
    set patterns [dict create]
    set ideal [dict create]
    foreach threshold $thresholds {
        set pattern [fire_pattern $threshold $seed]
        dict set patterns $threshold $pattern
        set run [icarus $vvp [file join $work fire_$threshold.txt] [file join $work ideal_fire_$threshold.log] $pattern {}]
        check_ideal $pattern {*}[lrange $run 0 1]
        dict set ideal $threshold $run
    }

    # fitted runs
    set linear_rows {}
    set fire_rows {}
    foreach corner $corners {
        set parameters [dict get $fitted $corner]
        puts "$corner: [join [lmap {name value} $parameters {format "%s %.6g" $name $value}] {, }]"
        lassign [icarus $vvp $stimulus [file join $work ${corner}_linearity.log] $linear $parameters] held
        lassign [linearity $held $sweeps] gains inls
        lassign [records::worst $gains] gain gain_at
        lassign [records::worst $inls] inl inl_at
        set least [tcl::mathfunc::min {*}[dict values $inls]]
        lappend linear_rows [format "%-8s %9.3f  %-17s %8.4f  %-17s %8.4f" $corner $gain $gain_at $inl $inl_at $least]

        foreach threshold $thresholds {
            set log [file join $work ${corner}_fire_$threshold.log]
            set run [icarus $vvp [file join $work fire_$threshold.txt] $log [dict get $patterns $threshold] $parameters]
            set reference [dict get $ideal $threshold]
            lassign [records::compare $run $reference] differing first largest where
            set fired [tcl::mathop::+ {*}[lindex $run 1]]
            set ideal_fired [tcl::mathop::+ {*}[lindex $reference 1]]
            lappend fire_rows [format "%-8s %9.1f  %13d  %14d  %9d  %5s  %26.2f  %5d  %5d" $corner $threshold \
                                   $ideal_fired $fired $differing [expr {$first eq "" ? "-" : $first}] \
                                   [expr {1000.0 * $largest}] $where [lindex $run 2]]
        }
    }

    set cycles [expr {$window * $windows}]
    puts ""
    puts "linearity: every input over every weight, $steps steps over +/-$span V, one cycle each from a cleared integrator"
    puts "gain error of the end-point line in %, worst over the nonzero weights; INL in % of 1 V"
    puts "corner   gain err  at                     INL  at                 INL least"
    puts [join $linear_rows \n]
    puts ""
    puts "accumulate and fire: window $window, $cycles random cycles after reset (seed $seed), fitted against ideal"
    puts "cycles counted from the first of $reset_cycles reset cycles; floor 1 where the fitted sum went below $floor V"
    puts "corner   threshold  firings ideal  firings fitted  differing  first  largest sum difference mV  cycle  floor"
    puts [join $fire_rows \n]
}

if {[info exists argv0] && [file tail $argv0] eq "model_records.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tb/model_records.tcl RUNS WORK"
        exit 2
    }
    if {[catch {sweep::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
