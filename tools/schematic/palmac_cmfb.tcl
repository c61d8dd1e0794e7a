source [file join [file dirname [info script]] schgen.tcl]

array set size {
    sense_w 5 switched_w 5
    n_w 2 p_w 2
}
array set size $argv

proc gate {name a b on onb} {
    global size
    schgen::mos nfet_01v8_lvt MN$name $size(n_w) 0.15 $a $on $b vss 1
    schgen::mos pfet_01v8_lvt MP$name $size(p_w) 0.35 $a $onb $b vdd 1
    schgen::note {gate: low vt on both sides, passes vcm and vbcm at 1.6 V and -40 C}
}

schgen::begin

schgen::port ipin outp
schgen::port ipin outn
schgen::port ipin vcm
schgen::port ipin vbcm
schgen::port opin cmfb
schgen::port ipin phi1
schgen::port ipin phi1b
schgen::port ipin phi2
schgen::port ipin phi2b
schgen::port iopin vdd
schgen::port iopin vss

# sense capacitors
set w $size(sense_w)
schgen::mim C1 $w $w cmfb outp
schgen::note {sense: small against the 1 pF output load}
schgen::mim C2 $w $w cmfb outn

# switched capacitors
set w $size(switched_w)
schgen::mim C3 $w $w top_p bottom_p
schgen::note {switched: equal to sense}
schgen::mim C4 $w $w top_n bottom_n

# charge to vbcm and vcm in phi1
# Both sides of every gate are low threshold, because at 1.6 V and -40 C a
# standard gate passes neither vcm nor vbcm.
gate 1 top_p vbcm phi1 phi1b
gate 2 top_n vbcm phi1 phi1b
gate 3 bottom_p vcm phi1 phi1b
gate 4 bottom_n vcm phi1 phi1b

# share with the sense capacitors in phi2
gate 5 top_p cmfb phi2 phi2b
gate 6 top_n cmfb phi2 phi2b
gate 7 bottom_p outp phi2 phi2b
gate 8 bottom_n outn phi2 phi2b

# wire-load estimates
foreach {net value} {cmfb 10f top_p 3f top_n 3f bottom_p 3f bottom_n 3f} {
    schgen::wire Cwire_$net $value $net vss
}
schgen::note {wire-load estimates: cmfb 10 fF, switched plates 3 fF}

schgen::save palmac_cmfb
