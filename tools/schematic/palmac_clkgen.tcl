source [file join [file dirname [info script]] schgen.tcl]
schgen::begin

foreach {kind net} {
    ipin clk ipin cmp_en ipin rst_int
    opin phi1e opin phi1 opin phi1b opin phi2e opin phi2 opin phi2b
    opin strobe opin seqclk opin rst opin rstb
    iopin vdd iopin vss
} {
    schgen::port $kind $net
}

# symmetric delay, driver into a poly resistor and a mim load
proc delay {name in out length side} {
    schgen::inv ${name}a $in ${name}_drive 0.42 0.84
    schgen::res R$name 0.35 $length ${name}_drive ${name}_node vss
    schgen::mim C$name $side $side ${name}_node vss
    schgen::inv ${name}b ${name}_node $out 0.42 0.84 0.5
}

# delays only a falling input, a rising one resets the node at once
proc falldelay {name in out length side} {
    schgen::mos pfet_01v8 ${name}p 1 0.15 ${name}_top $in vdd vdd
    schgen::res R$name 0.35 $length ${name}_top ${name}_node vss
    schgen::mim C$name $side $side ${name}_node vss
    schgen::mos nfet_01v8 ${name}n 1 0.15 ${name}_node $in vss vss
    schgen::inv ${name}b ${name}_node $out 0.42 0.84 0.5
}

# input buffers
schgen::inv M1 clk clkb 0.5 1
schgen::note {input buffers: one small gate on each bridge or bench line}
schgen::inv M2 clkb clkt 1 2
schgen::inv M3 cmp_en enableb 0.42 0.84
schgen::inv M4 rst_int resetb 0.42 0.84

# non-overlap core
schgen::nor2 M5 clkb hold2 one 1 2
schgen::note {nor core: each phase waits for the other late phase}
schgen::nor2 M6 clkt hold1 two 1 2

# early phases
schgen::inv M7 one onee_b 1 2
schgen::inv M8 onee_b phi1e 2 4
schgen::note {early driver: 0.1 pF of switch gates}
schgen::inv M9 two twoe_b 1 2
schgen::inv M10 twoe_b phi2e 2 4

# late phases
delay M11 one onel 14 5
schgen::note {late delay: 1 ns after the early phase}
schgen::inv M12 onel onel_b 1 2
schgen::inv M13 onel_b phi1 3 6
schgen::note {late driver: 0.2 pF of wdrv gates}
schgen::inv M14 onel phi1b 3 6
delay M15 two twol 14 5
schgen::inv M16 twol twol_b 1 2
schgen::inv M17 twol_b phi2 3 6
schgen::inv M18 twol phi2b 3 6

# gap feedback, taken from the loaded late outputs
delay M19 phi1 hold1 23 5
schgen::note {gap delay: at least 1 ns at ff_hot}
delay M20 phi2 hold2 23 5

# strobe, sequencer clock and reset window after phi1 rises
falldelay M21 onel_b late3 30 7
schgen::note {3 ns to strobe}
falldelay M22 late3 late10 44 10
schgen::note {7 ns more to seqclk}
falldelay M23 late10 late20 70 10
schgen::note {10 ns more to the reset window}

schgen::nor3 M24 late3 enableb onee_b strobe_i 0.5 1.5
schgen::note {output gates: one gate load on strobe and seqclk, 2/4 um for the two reset gates}
schgen::inv M25 strobe_i strobe_b 0.5 1
schgen::inv M26 strobe_b strobe 1 2
schgen::inv M27 late10 seqclk 0.5 1
schgen::nor3 M28 late20 resetb clkb rst_i 1 2
schgen::inv M29 rst_i rstb 1 2
schgen::inv M30 rstb rst 2 4

# wire-load estimates
foreach {net value} {phi1 40f phi1b 40f phi2 40f phi2b 40f phi1e 20f phi2e 20f strobe 10f seqclk 10f rst 10f rstb 10f} {
    schgen::wire Cwire_$net $value $net vss
}
schgen::note {wire-load estimates: late phases 40 fF across the eight drivers, early phases 20 fF to the summing switches, others 10 fF}

schgen::save palmac_clkgen
