# Plots of the datasheet, drawn by gnuplot from signoff's run folders:
#   tclsh tools/plots.tcl ?-mc CORNERS? OUT RUN ?RUN ...?
# Each plot takes its bench from the first RUN whose spec folder holds it.

source [file join [file dirname [info script]] settle.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mc_corners {ss_cold ss_hot}
    variable mc_limit 2.0
    variable mc_yield 0.93
    variable inl_limit 0.5
    variable settle_limit 40.0
    variable settle_band 0.1
    variable trace_points 400

    # cases of the thresh deck in the order of its cycles: threshold, output
    # common mode from vcm and held output from the threshold, in volts; the
    # deck's sources and this table change together
    variable thresh_cases {
        {0.1 -0.05 0.01} {0.1 -0.05 -0.01} {0.1 0.02 0.01} {0.1 0.02 -0.01}
        {0.4 -0.05 0.01} {0.4 -0.05 -0.01} {0.4 0.02 0.01} {0.4 0.02 -0.01}
        {0.8 -0.05 0.01} {0.8 -0.05 -0.01} {0.8 0.02 0.01} {0.8 0.02 -0.01}
    }
}

proc plots::contents {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::require_runs {runs} {
    foreach run $runs {
        if {![file isdirectory $run]} {
            error "plots: no run folder $run"
        }
    }
}

# folder of one bench at one corner, from the first run that has it
proc plots::find {runs bench folder} {
    require_runs $runs
    foreach run $runs {
        set path [file join $run spec $bench $folder]
        if {[file isdirectory $path]} {
            return $path
        }
    }
    error "plots: no $bench run at $folder in [join $runs {, }]"
}

# a figure printed as NAME = VALUE in a log
proc plots::figure {path name} {
    set text [contents $path]
    if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![pattern::number $value]} {
        error "plots: $path has no $name figure"
    }
    return $value
}

# corner of a run folder, with the supply and temperature from the title
# line that signoff writes into its deck
proc plots::conditions {folder} {
    set text [contents [file join $folder run.sp]]
    if {![regexp -line {^\* run at \S+, (\S+) V, (\S+) C} $text -> supply temperature]} {
        error "plots: [file join $folder run.sp] has no corner line"
    }
    regsub {_sample_\d+$} [file tail $folder] "" corner
    return "$corner ($supply V, $temperature C)"
}

# how the run took its cells, from the lines that signoff writes into them
proc plots::origin {folder} {
    set text [contents [file join $folder cells.spice]]
    set lines [regexp -all -inline -line {^\* palmac_\w+(?:, extracted by Magic)?$} $text]
    if {![llength $lines]} {
        error "plots: [file join $folder cells.spice] does not say how its cells were taken"
    }
    if {"* palmac_array, extracted by Magic" in $lines} {
        return "extracted array"
    }
    if {"* palmac_array" in $lines} {
        return "schematic array"
    }
    if {[string match "*extracted*" $lines]} {
        return "extracted blocks"
    }
    return "schematics"
}

# INL of each point of a sweep against the line through its end points, in
# percent of full scale; points are ideal and measured outputs in volts
proc plots::endpoint {points} {
    foreach value $points {
        if {![pattern::number $value]} {
            error "plots: the sweep holds a value that is not a number: $value"
        }
    }
    if {[llength $points] % 2 || [llength $points] < 6} {
        error "plots: an INL sweep needs at least three points"
    }
    lassign [lrange $points 0 1] x0 y0
    lassign [lrange $points end-1 end] x1 y1
    if {$x1 == $x0} {
        error "plots: the sweep has no span"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set rows {}
    set worst 0.0
    foreach {x y} $points {
        set deviation [expr {100.0 * ($y - ($y0 + $slope * ($x - $x0))) / $pattern::full_scale}]
        lappend rows [list $x $y $deviation]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    list $rows $worst $slope
}

# ideal and held output of each cycle of an inl run, as tools/cycles.tcl reads them
proc plots::sweep {folder pattern_path} {
    set pattern [pattern::read $pattern_path]
    lassign [cycles::sample $pattern [cycles::read_wave [file join $folder wave.txt]]] held
    set points {}
    set k 0
    foreach cycle [dict get $pattern cycles] {
        incr k
        if {[dict get $cycle reset]} continue
        lappend points [pattern::ideal $cycle] [cycles::require $held $k "a sweep output is read"]
    }
    return $points
}

# sample folders of one corner, from the first run that has them
proc plots::sample_runs {runs bench corner} {
    require_runs $runs
    foreach run $runs {
        set folders [glob -nocomplain -type d -directory [file join $run spec $bench] ${corner}_sample_*]
        if {[llength $folders]} {
            return [lsort -dictionary $folders]
        }
    }
    error "plots: no $bench samples at $corner in [join $runs {, }]"
}

# error of every mismatch sample, in the order of the samples
proc plots::samples {folders} {
    set errors {}
    foreach folder $folders {
        lappend errors [figure [file join $folder post.log] error_pct]
    }
    return $errors
}

# samples sorted by error with the share at or below each, and the count within the limit
proc plots::spread {errors limit} {
    if {![llength $errors]} {
        error "plots: no samples"
    }
    foreach value $errors {
        if {![pattern::number $value]} {
            error "plots: a sample error is not a number: $value"
        }
    }
    set sorted [lsort -real $errors]
    set count [llength $sorted]
    set rows {}
    set within 0
    set k 0
    foreach value $sorted {
        incr k
        lappend rows [list $value [expr {double($k) / $count}]]
        if {$value <= $limit} {incr within}
    }
    list $rows $within
}

# decisions of a thresh run: 1 fired, 0 held low, "" neither, one a case
proc plots::decisions {log supply count} {
    set text [contents $log]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![regexp -line "^d$k\\s+=\\s+(\\S+)" $text -> value] || ![pattern::number $value]} {
            error "plots: $log has no decision d$k"
        }
        if {$value > 0.9 * $supply} {
            lappend result 1
        } elseif {$value < 0.1 * $supply} {
            lappend result 0
        } else {
            lappend result ""
        }
    }
    return $result
}

# each case with its decision and whether it is right; a decision that is
# neither high nor low is wrong
proc plots::judge {cases decisions} {
    if {[llength $cases] != [llength $decisions]} {
        error "plots: [llength $decisions] decisions for [llength $cases] cases"
    }
    set rows {}
    set wrong 0
    foreach case $cases decision $decisions {
        lassign $case threshold cm above
        set right [expr {$decision ne "" && $decision == ($above > 0)}]
        if {!$right} {incr wrong}
        lappend rows [list $threshold $cm $above $decision $right]
    }
    list $rows $wrong
}

# the deck's supply, from its parameter line
proc plots::supply {folder} {
    set text [contents [file join $folder run.sp]]
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> value] || ![pattern::number $value]} {
        error "plots: [file join $folder run.sp] has no supply parameter"
    }
    return $value
}

# vout of a stretched cycle from phi2 rising on an even grid, with its
# distance from the settled value in percent of the step
proc plots::step_trace {rows from end points} {
    lassign [::settle::measure $rows $from $end] settle final size
    set start [cycles::rising $rows 4 $from $end]
    set span [expr {$end - $start}]
    set trace {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$start + $span * $i / $points}]
        set vout [cycles::value_at $rows 1 $time]
        lappend trace [list [expr {($time - $start) * 1e9}] $vout [expr {100.0 * ($vout - $final) / abs($size)}]]
    }
    list $trace $settle $size
}

proc plots::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    join $lines \n
}

# a warning from gnuplot fails the plot as an error does, and the half-drawn
# file is removed so that no stale or empty plot stays in its place
proc plots::draw {script path} {
    if {[catch {exec gnuplot << $script} message]} {
        file delete $path
        error "plots: gnuplot: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "plots: gnuplot wrote no $path"
    }
}

proc plots::terminal {path {height 480}} {
    return "set terminal pngcairo size 720,$height font ',9' noenhanced\nset output '$path'"
}

proc plots::inl {runs out} {
    variable root
    variable inl_limit
    set folder [find $runs inl tt]
    set points [sweep $folder [file join $root benches patterns inl.pattern]]
    lassign [endpoint $points] rows worst
    set printed [figure [file join $folder post.log] inl_pct]
    if {abs(abs($worst) - $printed) > 0.0005} {
        error "plots: INL of [format %.4f $worst] % here against $printed % in [file join $folder post.log]"
    }
    set path [file join $out palmac_inl.png]
    set lines [list [terminal $path 560] [block sweep $rows]]
    lappend lines "set multiplot layout 2,1 title '[conditions $folder], [origin $folder]: input 0 at weight +3, one cycle a point'"
    lappend lines "set grid" "set key top left" "set xlabel 'ideal output (V)'" "set ylabel 'held output (V)'"
    lappend lines "plot \$sweep using 1:2 with points pt 7 ps 0.8 title 'held output', x with lines dt 2 title 'ideal'"
    lappend lines "set title 'INL against the end-point line, worst [format %.3f $worst] % (limit $inl_limit %)'" "set ylabel 'INL (% of 1 V)'"
    lappend lines "plot \$sweep using 1:3 with linespoints pt 7 ps 0.8 notitle"
    lappend lines "unset multiplot"
    draw [join $lines \n] $path
    return $path
}

proc plots::settle {runs out} {
    variable root
    variable trace_points
    variable settle_limit
    variable settle_band
    set folder [find $runs settle ss_cold]
    set pattern [pattern::read [file join $root benches patterns settle.pattern]]
    set rows [cycles::read_wave [file join $folder wave.txt]]
    set starts [pattern::starts $pattern]

    set blocks {}
    set curves {}
    set errors {}
    set worst ""
    set k 0
    foreach cycle [dict get $pattern cycles] {
        if {[dict get $cycle stretch] > 0} {
            set from [expr {([lindex $starts $k] + 25.0) * 1e-9}]
            set end [expr {([lindex $starts [expr {$k + 1}]] - $::settle::end_ns) * 1e-9}]
            lassign [step_trace $rows $from $end $trace_points] points time size
            set name step$k
            lappend blocks [block $name $points]
            set label [format "step %+.3f V, settled in %.1f ns" $size $time]
            lappend curves "\$$name using 1:2 with lines lw 1.5 title '$label'"
            lappend errors "\$$name using 1:3 with lines lw 1.5 title '$label'"
            if {$worst eq "" || $time > $worst} {set worst $time}
        }
        incr k
    }
    if {$worst eq ""} {
        error "plots: the settle pattern has no stretched cycle"
    }
    set printed [figure [file join $folder post.log] settle_ns]
    if {abs($worst - $printed) > 0.01} {
        error "plots: settling of [format %.3f $worst] ns here against $printed ns in [file join $folder post.log]"
    }

    set path [file join $out palmac_settle.png]
    set lines [list [terminal $path 560] {*}$blocks]
    lappend lines "set multiplot layout 2,1 title '[conditions $folder], [origin $folder]: full-scale steps from phi2 rising'"
    lappend lines "set grid" "set key bottom right" "set xlabel 'time from phi2 rising (ns)'" "set ylabel 'output (V)'"
    lappend lines "plot [join $curves {, }]"
    lappend lines "set key top right" "set ylabel 'from settled value (% of step)'" "set yrange \[-0.5:0.5\]"
    lappend lines "set arrow from $settle_limit, graph 0 to $settle_limit, graph 1 nohead dt 2"
    lappend lines "set label 'limit $settle_limit ns' at $settle_limit, graph 0.92 offset 0.5,0"
    lappend lines "plot [join $errors {, }], $settle_band with lines lc 'black' dt 3 title '+/-$settle_band % band', -$settle_band with lines lc 'black' dt 3 notitle"
    lappend lines "unset multiplot"
    draw [join $lines \n] $path
    return $path
}

proc plots::mc {runs out corners} {
    variable mc_limit
    variable mc_yield
    set blocks {}
    set curves {}
    set origins {}
    foreach corner $corners {
        set folders [sample_runs $runs mc $corner]
        set errors [samples $folders]
        lassign [spread $errors $mc_limit] rows within
        lappend blocks [block $corner $rows]
        set first [lindex $folders 0]
        lappend origins [origin $first]
        set style "lt [llength $origins]"
        lappend curves "\$$corner using 1:2 with steps $style lw 1.5 title '[conditions $first]: $within of [llength $errors] within $mc_limit %', \$$corner using 1:2 with points $style pt 7 ps 0.7 notitle"
    }
    set path [file join $out palmac_mc.png]
    set lines [list [terminal $path] {*}$blocks]
    lappend lines "set title 'mismatch samples of the mc bench, [join [lsort -unique $origins] { and }]: worst dot-product error of each sample'"
    lappend lines "set grid" "set key left center Left reverse" "set xlabel 'error (% of 1 V)'" "set ylabel 'share of samples at or below'"
    lappend lines "set xrange \[0:*\]" "set yrange \[0:1.05\]"
    lappend lines "set arrow from $mc_limit, graph 0 to $mc_limit, graph 1 nohead dt 2"
    lappend lines "set label 'limit $mc_limit %' at $mc_limit, graph 0.95 offset 0.5,0"
    lappend lines "plot [join $curves {, }], $mc_yield with lines lc 'black' dt 3 title 'required share $mc_yield'"
    draw [join $lines \n] $path
    return $path
}

proc plots::thresh {runs out} {
    variable thresh_cases
    set folder [find $runs thresh tt]
    set decisions [decisions [file join $folder run.log] [supply $folder] [llength $thresh_cases]]
    lassign [judge $thresh_cases $decisions] rows wrong
    set printed [figure [file join $folder run.log] threshold_misses]
    if {$printed != $wrong} {
        error "plots: $wrong wrong decisions here against $printed in [file join $folder run.log]"
    }

    # one column of the plot for each threshold and common mode
    set data {}
    set tics {}
    set k 0
    foreach {above below} $rows {
        incr k
        lassign $above threshold cm
        lappend tics [format {"%.1f V\ncm %+d mV" %d} $threshold [expr {round($cm * 1000)}] $k]
        foreach row [list $above $below] {
            lassign $row threshold cm offset decision right
            set fired [expr {$decision eq "" ? -1 : $decision}]
            lappend data [list $k [expr {1000.0 * $offset}] $fired $right]
        }
    }
    set path [file join $out palmac_thresh.png]
    set lines [list [terminal $path 440] [block cases $data]]
    lappend lines "set title \"[conditions $folder], [origin $folder] of the comparator and clock generator\\nheld output 10 mV either side of each threshold, $wrong of [llength $rows] decisions wrong\""
    lappend lines "set grid" "set key outside right" "set ylabel 'held output from threshold (mV)'"
    lappend lines "set xtics ([join $tics {, }])" "set xlabel 'threshold and output common mode from vcm' offset 0,-1" "set bmargin 5" "set xrange \[0.5:[expr {$k + 0.5}]\]" "set yrange \[-15:15\]"
    lappend lines "plot \$cases using 1:((\$3 == 1 && \$4 == 1) ? \$2 : NaN) with points pt 9 ps 2 lc 'dark-green' title 'fired, right', \\"
    lappend lines "  \$cases using 1:((\$3 == 0 && \$4 == 1) ? \$2 : NaN) with points pt 11 ps 2 lc 'dark-green' title 'held low, right', \\"
    lappend lines "  \$cases using 1:((\$3 == 1 && \$4 == 0) ? \$2 : NaN) with points pt 9 ps 2 lc 'red' title 'fired, wrong', \\"
    lappend lines "  \$cases using 1:((\$3 == 0 && \$4 == 0) ? \$2 : NaN) with points pt 11 ps 2 lc 'red' title 'held low, wrong', \\"
    lappend lines "  \$cases using 1:((\$3 == -1) ? \$2 : NaN) with points pt 6 ps 2 lc 'red' title 'undecided'"
    draw [join $lines \n] $path
    return $path
}

proc plots::main {arguments} {
    variable mc_corners
    set corners $mc_corners
    if {[lindex $arguments 0] eq "-mc"} {
        set corners [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 2 || ![llength $corners]} {
        error "usage: tclsh tools/plots.tcl ?-mc CORNERS? OUT RUN ?RUN ...?"
    }
    set runs [lassign $arguments out]
    if {![file isdirectory $out]} {
        error "plots: no folder $out"
    }
    foreach plot {inl settle thresh} {
        puts [$plot $runs $out]
    }
    puts [mc $runs $out $corners]
}

if {[info exists argv0] && [file tail $argv0] eq "plots.tcl"} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
