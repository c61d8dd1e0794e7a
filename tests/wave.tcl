# Synthetic column waveforms for the post-processor tests, in the columns that
# the decks write: time and value of vout, strobe, fire, phi2 and vdd.

source [file join [file dirname [file dirname [file normalize [info script]]]] tools cycles.tcl]

# held: vout at each cycle's strobe (the idle cycle's too); fires: the fire
# flag of each cycle; a strobe rises delay ns after clk in every cycle that
# the sequencer's rule enables, and kicks vout by kick volts until 30 ns
proc wave {pattern_path held fires args} {
    array set option {delay 9.0 kick 0.06 strobes {} step 0.1 drop {}}
    array set option $args
    set pattern [pattern::read $pattern_path]
    set starts [pattern::starts $pattern]
    set strobes $option(strobes)
    if {$strobes eq ""} {
        foreach row [cycles::expect $pattern] {
            lappend strobes [dict get $row strobed]
        }
    }
    set lines {}
    set count [llength $held]
    for {set k 0} {$k < $count} {incr k} {
        set start [lindex $starts $k]
        set end [lindex $starts [expr {$k + 1}]]
        set now [lindex $held $k]
        set next [expr {$k + 1 < $count ? [lindex $held [expr {$k + 1}]] : $now}]
        set previous_fire [expr {$k > 0 ? [lindex $fires [expr {$k - 1}]] : 0}]
        set strobed [lindex $strobes $k]
        for {set t $start} {$t < $end - 1e-9} {set t [expr {$t + $option(step)}]} {
            set after [expr {$t - $start}]
            set edge [expr {$after - $option(delay)}]
            set strobe [expr {!$strobed || $edge <= 0 || $after >= 30 ? 0.0 : ($edge >= 0.2 ? 1.8 : 9.0 * $edge)}]
            set vout [expr {$after < 50 ? $now : $next}]
            if {$strobed && $edge > 0.2 && $after < 30} {
                set vout [expr {$vout + $option(kick)}]
            }
            set fire [expr {($after >= 12 ? [lindex $fires $k] : $previous_fire) ? 1.8 : 0.0}]
            set phi2 [expr {$after >= 52 && $t < $end - 2 ? 1.8 : 0.0}]
            set seconds [format %.6e [expr {$t * 1e-9}]]
            lappend lines "$seconds $vout $seconds $strobe $seconds $fire $seconds $phi2 $seconds 1.8"
        }
    }
    foreach k $option(drop) {
        set lines [lreplace $lines $k $k]
    }
    makeFile [join $lines \n] wave.txt
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "none"
    }
    return $value
}
