source [file join [file dirname [info script]] schgen.tcl]

# minimum gates, loads are a few tens of fF
set wn 0.42
set wp 0.84
set wstack 0.84
set length 0.15

proc inverter {name in out} {
    global wn wp length
    schgen::mos pfet_01v8 M${name}_p $wp $length $out $in vdd vdd
    schgen::mos nfet_01v8 M${name}_n $wn $length $out $in vss vss
}

# inputs listed from the output side of the nmos stack
proc nand {name inputs out} {
    global wstack wp length
    set index 0
    foreach in $inputs {
        schgen::mos pfet_01v8 M${name}_p$index $wp $length $out $in vdd vdd
        incr index
    }
    set drain $out
    set count [llength $inputs]
    set index 0
    foreach in $inputs {
        incr index
        set source [expr {$index == $count ? "vss" : "${name}_s$index"}]
        schgen::mos nfet_01v8 M${name}_n$index $wstack $length $drain $in $source vss
        set drain $source
    }
}

schgen::begin

foreach {direction net} {
    ipin phi1 ipin phi1b ipin phi2 ipin phi2b ipin w0 ipin w1 ipin sgn
    opin thru0 opin thru0b opin cross0 opin cross0b opin park0 opin park0b
    opin thru1 opin thru1b opin cross1 opin cross1b opin park1 opin park1b
    iopin vdd iopin vss
} {
    schgen::port $direction $net
}

inverter sgnb sgn sgnb
schgen::note {inverters: 0.42/0.84 um, loads under 15 fF}

foreach k {0 1} {
    nand thru${k}b [list phi1 w$k sgnb] thru${k}b
    schgen::note {nand stacks: 0.84 um, edges well inside the 1 ns phase gap}
    inverter thru$k thru${k}b thru$k
    nand cross${k}b [list phi1 w$k sgn] cross${k}b
    inverter cross$k cross${k}b cross$k
    nand park$k [list phi2b w$k] park$k
    inverter park${k}b park$k park${k}b
}

# wire-load estimates
foreach net {sgnb thru0b cross0b park0 thru1b cross1b park1} {
    schgen::wire Cwire_$net 2f $net vss
}
schgen::note {wire-load estimates: 2 fF on each inner node; the gate lines across the array are in palmac_array}

schgen::save palmac_wdrv
