# The model bench: fits palmac_model from block runs at one corner, then
# runs the model in Icarus and the transistor column on the same pattern.
# signoff starts it in the project's root with SIGNOFF_DIR, SIGNOFF_HEADER
# and SIGNOFF_NETLIST set.

set model_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $model_root tools pattern.tcl]
source [file join $model_root tools cycles.tcl]
source [file join $model_root tools bench.tcl]
source [file join $model_root model fit.tcl]

namespace eval model {
    variable root $model_root
    variable fit_pattern [file join $model_root benches patterns model_fit.pattern]
    variable compare_pattern [file join $model_root benches patterns model.pattern]
}

proc model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model: $name is not set; run this through signoff sim"
    }
    return $::env($name)
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model::slurp {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice lines that void a run, as signoff reads them. A stepping method's
# warning is not one: ngspice goes on to the next method, and an operating
# point that none of them finds ends in an error line.
proc model::failures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Warning: .* stepping failed$} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|Unable to open input file|IC on non-existent node|no such vector|failed!?$} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# one ngspice run in the run folder, single-threaded by the start-up file
# that signoff names; the log's text is returned
proc model::spice {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write $deck $text
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr ngspice -b $deck >& $log} message]
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    set bad [failures $text]
    if {$status || [llength $bad]} {
        if {![llength $bad]} {lappend bad $message}
        error "model: ngspice failed on $name: [lindex $bad 0]; see $log"
    }
    variable seconds
    dict set seconds $name [expr {([clock milliseconds] - $start) / 1000.0}]
    return $text
}

proc model::includes {} {
    return [list ".include [setting SIGNOFF_HEADER]" ".include [setting SIGNOFF_NETLIST]"]
}

# The column netlist with the sequencer linked into the run folder, since
# ngspice lowers the case of a path in sim_args.
proc model::column_netlist {dir} {
    variable root
    set vvp [file join $root build palmac_seq.vvp]
    if {![file exists $vvp]} {
        error "model: no $vvp; run make rtl"
    }
    set link [file join $dir palmac_seq.vvp]
    file delete $link
    file link -symbolic $link $vvp
    set text [slurp [file join $root netlist palmac_column.spice]]
    if {![regsub {"\$ROOT/build/palmac_seq\.vvp"} $text {"./palmac_seq.vvp"} text]} {
        error "model: the column netlist does not name \$ROOT/build/palmac_seq.vvp"
    }
    write [file join $dir column.spice] $text
}

# a column deck typed out from a pattern by tools/bench.tcl, reading the
# corner's header and cells
proc model::column_deck {dir name pattern_path} {
    variable root
    set scratch [file join $dir $name.typed]
    write_deck $pattern_path $scratch
    set text [slurp $scratch]
    file delete $scratch
    set include [join [concat [includes] [list ".include column.spice"]] \n]
    if {![regsub -line {^\.include netlist/palmac_column\.spice$} $text $include text]} {
        error "model: the typed deck does not include the column netlist"
    }
    if {![regsub -line {^wrdata wave\.txt } $text "wrdata ${name}_wave.txt " text]} {
        error "model: the typed deck writes no waveform"
    }
    return $text
}

proc model::column_run {dir name pattern_path} {
    spice $dir $name [column_deck $dir $name $pattern_path]
    set pattern [pattern::read $pattern_path]
    set rows [cycles::read_wave [file join $dir ${name}_wave.txt]]
    lassign [cycles::sample $pattern $rows] held strobes fires
    list $pattern $rows $held $strobes $fires
}

# chop sign of each cycle's transfer, the idle one included: low through
# reset, toggled at every seqclk after it, so a cycle's reset window and its
# transfer share the sign
proc model::chops {pattern} {
    set state 0
    set signs {}
    foreach cycle [concat [dict get $pattern cycles] [list [pattern::idle $pattern]]] {
        set state [expr {[dict get $cycle reset] ? 0 : !$state}]
        lappend signs [expr {$state ? 1 : -1}]
    }
    return $signs
}

proc model::ota_offset {dir} {
    variable root
    set body [lrange [split [slurp [file join $root benches ota_offset.sp]] \n] 1 end]
    set text [join [concat [list "palmac_ota offset in both chop states, for the model"] [includes] $body] \n]
    set log [spice $dir ota $text]
    list [fit::figure $log offset_mv] [fit::figure $log offset_flipped_mv]
}

# the comparator as benches/comp.sp runs it, at the pattern's threshold:
# the held output's offset from the threshold where dec turns, found by
# bisection over +/-50 mV
proc model::comp_offset {dir threshold} {
    set lines [list "palmac_comp trip point at a [format %g $threshold] V threshold, for the model"]
    lappend lines {*}[includes] [format ".param th = %g" $threshold] {.param x = 0} {
vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* held integrator output, closed-loop OTA as 470 ohm behind the 1 pF output node
vop srcp 0 {vcm + (th + x)/2}
von srcn 0 {vcm - (th + x)/2}
rop srcp outp 470
ron srcn outn 470
cop outp 0 1p
con outn 0 1p

* threshold lines from the bench
vtp tsrcp 0 {vcm + th/2}
vtn tsrcn 0 {vcm - th/2}
rtp tsrcp thp 1k
rtn tsrcn thn 1k
ctp thp 0 0.5p
ctn thn 0 0.5p

* phases in the column's order from phase 2, as benches/comp.sp drives them
vp2e p2e_drive 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
vp2eb p2eb_drive 0 pwl(0 0 1.1n 0 1.4n {vdd})
vp2 p2_drive 0 pwl(0 {vdd} 2.7n {vdd} 3.1n 0)
vp2b p2b_drive 0 pwl(0 0 2.7n 0 3.1n {vdd})
vp1 p1_drive 0 pwl(0 0 4.5n 0 4.9n {vdd})
vp1b p1b_drive 0 pwl(0 {vdd} 4.5n {vdd} 4.9n 0)
rp2e p2e_drive phi2e 100
rp2eb p2eb_drive phi2eb 100
rp2 p2_drive phi2 100
rp2b p2b_drive phi2b 100
rp1 p1_drive phi1 100
rp1b p1b_drive phi1b 100
vcm vcm 0 {vcm}

* strobe through two kit inverters, as the clock generator drives it
vclk clock 0 pulse(0 {vdd} 14.5n 0.2n 0.2n 45n 100n)
rclk clock drive 200
xn1 strobeb drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 strobeb drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 strobe strobeb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 strobe strobeb vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut outp outn thp thn vcm phi1 phi1b phi2 phi2b phi2e phi2eb strobe dec decb vdd 0 palmac_comp
cdec dec 0 10f
cdecb decb 0 10f

.control
op
let vd = v(vdd)
set supply = "$&vd"
destroy all
set lo = -0.05
set hi = 0.05
repeat 13
  let mid = ($lo + $hi) / 2
  set middle = "$&mid"
  alterparam x = $middle
  reset
  tran 20p 21n
  let final = v(dec)[length(v(dec)) - 1]
  if final gt $supply / 2
    set hi = $middle
  else
    set lo = $middle
  end
  destroy all
end
let trip = ($lo + $hi) / 2 * 1000
echo "trip_mv = $&trip"
.endc
.end
}
    set trip [fit::figure [spice $dir comp [join $lines \n]] trip_mv]
    if {abs($trip) > 49.9} {
        error "model: the comparator did not turn within +/-50 mV of the threshold"
    }
    return $trip
}

# the parameters from a fit run: transfers onto a cleared integrator, the
# stretched step and the idle cycles after a held sum
proc model::fit_wave {pattern rows held ota} {
    set cycles [dict get $pattern cycles]
    set expected [pattern::expect $pattern]
    set signs [chops $pattern]
    set starts [pattern::starts $pattern]

    set triples {}
    set step ""
    set idle {}
    for {set j 0} {$j < [llength $cycles]} {incr j} {
        set cycle [lindex $cycles $j]
        set row [lindex $expected $j]
        set ideal [pattern::ideal $cycle]
        if {[dict get $cycle reset]} continue
        if {[dict get $cycle stretch] > 0} {
            set step $j
        } elseif {[dict get $row clear]} {
            lappend triples [list $ideal [cycles::require $held [expr {$j + 1}] "a transfer is read"] [lindex $signs $j]]
        } elseif {[lsort -unique [dict get $cycle weights]] eq "0"} {
            lappend idle $j
        }
    }
    if {$step eq ""} {
        error "model: the fit pattern has no stretched cycle"
    }

    # phase 2 of the stretched cycle, from phi2 rising to just before clk rises
    set fall [expr {([lindex $starts $step] + $pattern::period_ns / 2.0) * 1e-9}]
    set phase2 [cycles::rising $rows 4 $fall [expr {$fall + 15e-9}]]
    if {$phase2 eq ""} {
        error "model: no phi2 edge in the stretched cycle"
    }
    set end [expr {[lindex $starts [expr {$step + 1}]] * 1e-9 - 0.5e-9}]
    set samples {}
    foreach row [lrange $rows [cycles::locate $rows $phase2] end] {
        if {[lindex $row 0] > $end} break
        lappend samples [list [lindex $row 0] [lindex $row 1]]
    }
    set tau [fit::tau $samples]

    lassign [fit::transfers $triples $ota $tau] gain offset

    # runs of idle cycles, each after the sum that it holds
    set runs {}
    set run {}
    foreach j [concat $idle [list ""]] {
        if {[llength $run] && ($j eq "" || $j != [lindex $run end] + 1)} {
            set hold [list [cycles::require $held [lindex $run 0] "a held sum is read"]]
            set hold_signs {}
            foreach i $run {
                lappend hold [cycles::require $held [expr {$i + 1}] "a held sum is read"]
                lappend hold_signs [lindex $signs $i]
            }
            lappend runs [list $hold $hold_signs]
            set run {}
        }
        if {$j ne ""} {lappend run $j}
    }
    lassign [fit::leak $runs $ota] leak idle_charge
    dict create gain $gain offset $offset tau $tau leak $leak idle_charge $idle_charge \
        transfers [llength $triples] holds [llength $runs]
}

# palmac_model in Icarus on a pattern, the idle cycle included: held output
# before each strobe and fire after each seqclk
proc model::icarus {dir pattern parameters} {
    variable root
    set lines {}
    foreach cycle [concat [dict get $pattern cycles] [list [pattern::idle $pattern]]] {
        if {[dict get $cycle stretch] != 0} {
            error "model: the model's bench has no stretched cycles"
        }
        lappend lines [join [list [dict get $cycle reset] [dict get $cycle window] [dict get $cycle threshold] \
                                 [dict get $cycle lead] {*}[dict get $cycle weights] {*}[dict get $cycle inputs]]]
    }
    set stimulus [file join $dir model_cycles.txt]
    write $stimulus "[join $lines \n]\n"
    set vvp [file join $dir palmac_model_run.vvp]
    exec iverilog -g2012 -o $vvp -s palmac_model_run \
        [file join $root rtl palmac_model.sv] [file join $root rtl palmac_seq.sv] \
        [file join $root tb palmac_model_run.sv] 2>@1
    set arguments [list +stimulus=$stimulus]
    dict for {name value} $parameters {
        lappend arguments +$name=[format %.9g $value]
    }
    set output [exec vvp -n $vvp {*}$arguments 2>@1]
    if {[regexp -line {error:.*$} $output message]} {
        error "model: $message"
    }
    set held {}
    set fires {}
    set floor 0
    foreach {line k value fire below} [regexp -all -inline -line {^cycle (\d+) held (\S+) fire (\d) floor (\d)$} $output] {
        if {$k != [llength $held]} {
            error "model: the model's bench printed cycle $k out of order"
        }
        lappend held $value
        lappend fires $fire
        set floor [expr {$floor || $below}]
    }
    if {[llength $held] != [llength $lines]} {
        error "model: the model's bench printed [llength $held] of [llength $lines] cycles"
    }
    list $held $fires $floor
}

proc model::main {} {
    variable compare_pattern
    variable seconds {}
    set dir [file normalize [setting SIGNOFF_DIR]]
    setting SIGNOFF_HEADER
    setting SIGNOFF_NETLIST
    set start [clock milliseconds]
    set pattern [pattern::read $compare_pattern]
    set thresholds [lsort -unique -real [lmap cycle [dict get $pattern cycles] {dict get $cycle threshold}]]
    if {[llength $thresholds] != 1} {
        error "model: the comparison pattern needs one threshold, for one comparator offset"
    }
    cd $dir
    column_netlist $dir

    # block runs
    lassign [ota_offset $dir] first flipped
    set ota [fit::ota [expr {$first / 1000.0}] [expr {$flipped / 1000.0}]]
    set comp [expr {[comp_offset $dir [lindex $thresholds 0]] / 1000.0}]
    variable fit_pattern
    lassign [column_run $dir fit $fit_pattern] fit_pattern_read fit_rows fit_held
    set fitted [fit_wave $fit_pattern_read $fit_rows $fit_held $ota]
    # a transfer onto a held sum adds what an idle cycle adds, a transfer
    # onto a cleared Cf only what the zero-sum first cycles add
    set hold_charge [expr {[dict get $fitted idle_charge] - [dict get $fitted offset]}]
    set parameters [dict create gain_error [dict get $fitted gain] offset [dict get $fitted offset] \
                        hold_charge $hold_charge tau [dict get $fitted tau] leak [dict get $fitted leak] ota_offset $ota \
                        first_share [fit::first_share] comp_offset $comp]

    # model against transistors
    lassign [icarus $dir $pattern $parameters] model_held model_fires floor
    lassign [column_run $dir column $compare_pattern] pattern rows held strobes fires
    lassign [fit::compare $model_held $held] worst where
    set mismatched [fit::mismatches $model_fires $fires]

    puts "cycle  transistors V    model V    difference mV  fire (transistors, model)"
    set k 0
    foreach c $held m $model_held cf $fires mf $model_fires {
        if {$c eq ""} {
            set shown [format %11s -]
            set difference -
        } else {
            set shown [format %11.4f $c]
            set difference [format %.2f [expr {1000.0 * ($m - $c)}]]
        }
        puts [format "%5d  %s  %9.4f  %13s  %d %d%s" $k $shown $m $difference $cf $mf \
                  [expr {$k in $mismatched ? "  MISMATCH" : ""}]]
        incr k
    }
    puts "worst difference in cycle $where; block runs [join [lmap {name time} $seconds {format "%s %.0f s" $name $time}] {, }], whole [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    if {$floor} {
        puts "the model's running sum went below -1.03 V"
    }
    puts [format "gain_error_pct = %.4f" [expr {100.0 * [dict get $fitted gain]}]]
    puts [format "offset_mv = %.3f" [expr {1000.0 * [dict get $fitted offset]}]]
    puts [format "tau_ns = %.3f" [expr {1e9 * [dict get $fitted tau]}]]
    puts [format "leak_pct = %.4f" [expr {100.0 * [dict get $fitted leak]}]]
    puts [format "idle_charge_mv = %.3f" [expr {1000.0 * [dict get $fitted idle_charge]}]]
    puts [format "hold_charge_mv = %.3f" [expr {1000.0 * $hold_charge}]]
    puts [format "ota_offset_mv = %.4f" [expr {1000.0 * $ota}]]
    puts [format "comp_offset_mv = %.3f" [expr {1000.0 * $comp}]]
    puts "fire_mismatches = [llength $mismatched]"
    puts "floor_violations = $floor"
    puts [format "error_pct = %.4f" $worst]
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
