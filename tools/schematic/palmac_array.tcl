source [file join [file dirname [info script]] schgen.tcl]

# bottom-plate gates, one-unit then two-unit capacitor (um)
# The p side is pfet_01v8_lvt because at ss, 1.6 V and -40 C neither pfet_01v8 nor the
# nfet conducts well near 0.9 V, and the gate with pfet_01v8 left 0.085% of full scale.
set tg_n {1 2}
set tg_p {1.5 3}
set length 0.15
set length_lvt_p 0.35

# reset gate (n, p) and summing switches (um)
set w_reset {12 4}
set w_phi1e 20
set w_phi2e 20

# wire-load estimates in fF
set load_bottom {1 2.5 2 5}
set load_gate 10
set load_top 30
set load_virtual 10
set load_output 15

schgen::begin

# ports in subcircuit order
set ports {vcm x_p x_n outp outn phi1e phi2e rst rstb}
for {set i 0} {$i < 8} {incr i} {lappend ports inp$i}
for {set i 0} {$i < 8} {incr i} {lappend ports inn$i}
set gates {thru0 thru0b cross0 cross0b park0 park0b thru1 thru1b cross1 cross1b park1 park1b}
for {set i 0} {$i < 8} {incr i} {
    foreach gate $gates {lappend ports ${gate}_$i}
}
lappend ports vdd vss
foreach net $ports {
    set direction [expr {$net in {x_p x_n outp outn vdd vss} ? "iopin" : "ipin"}]
    schgen::port $direction $net
}

# sampling units and bottom-plate switches
for {set i 0} {$i < 8} {incr i} {
    foreach side {p n} own [list inp$i inn$i] other [list inn$i inp$i] {
        foreach units {1 2} k {0 1} {
            set bottom bot_${side}${units}_$i
            if {$units == 1} {
                schgen::mim C${side}1_$i 7 7 s$side $bottom
            } else {
                schgen::mim C${side}2a_$i 7 7 s$side $bottom
                schgen::mim C${side}2b_$i 7 7 s$side $bottom
            }
            schgen::wire Cwire_$bottom [dict get $load_bottom $units]f $bottom vss
            if {$i == 0 && $side eq "p"} {
                schgen::note "wire-load estimate: bottom plate 2.5 fF a unit, 7.28 um metal3 plate to substrate (12.37 aF/um2, 40.99 aF/um) and its stub"
            }

            set wn [lindex $tg_n $k]
            set wp [lindex $tg_p $k]
            foreach role {thru cross park} input [list $own $other vcm] {
                schgen::mos nfet_01v8_lvt M${role}_${side}${units}n_$i $wn $length $bottom ${role}${k}_$i $input vss
                schgen::mos pfet_01v8_lvt M${role}_${side}${units}p_$i $wp $length_lvt_p $bottom ${role}${k}b_$i $input vdd
            }
            if {$i == 0 && $side eq "p"} {
                schgen::note "tg $wn/$wp um (lvt p at L 0.35): tau under 2.6 ns at ss_cold from 0.65 to 0.95 V"
            }
        }
    }

    # gate line wiring
    foreach gate $gates {
        schgen::wire Cwire_${gate}_$i ${load_gate}f ${gate}_$i vss
    }
    if {$i == 0} {
        schgen::note "wire-load estimates: gate lines $load_gate fF, about 100 um of metal2 across the array"
    }
}

# summing switches
foreach side {p n} {
    schgen::mos nfet_01v8_lvt Msample_$side $w_phi1e $length s$side phi1e vcm vss
    schgen::note "sample switch $w_phi1e um: 0.77 kohm at ss_cold against 2.5 pF (10 um left 150 ppm), opens at vcm so its charge is common mode"
    schgen::mos nfet_01v8_lvt Mtransfer_$side $w_phi2e $length s$side phi2e x_$side vss
    schgen::note "transfer switch $w_phi2e um: 0.77 kohm at ss_cold, 1.9 ns against 2.5 pF inside the integrator settling"
    schgen::wire Cwire_s$side ${load_top}f s$side vss
    schgen::note "wire-load estimates: top plates $load_top fF (metal4 in the gaps), virtual ground $load_virtual fF"
    schgen::wire Cwire_x_$side ${load_virtual}f x_$side vss
}

# feedback units and reset switches
foreach side {p n} {
    for {set unit 0} {$unit < 7} {incr unit} {
        schgen::mim Cf${side}_$unit 7 7 x_$side out$side
    }
    schgen::note "feedback top plates on the virtual ground, bottom plates (metal3) on the output"
    schgen::mos nfet_01v8_lvt Mreset_${side}n [lindex $w_reset 0] $length x_$side rst out$side vss
    schgen::note "reset tg [join $w_reset /] um: 1.3 kohm at ss_cold, 0.9 ns on 0.7 pF against the 28 ns window"
    schgen::mos pfet_01v8 Mreset_${side}p [lindex $w_reset 1] $length x_$side rstb out$side vdd
    schgen::wire Cwire_out$side ${load_output}f out$side vss
    schgen::note "wire-load estimates: outputs $load_output fF, 13 fF of feedback bottom plates and wiring"
}

schgen::save palmac_array
