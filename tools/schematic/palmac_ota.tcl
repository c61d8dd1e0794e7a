source [file join [file dirname [info script]] schgen.tcl]

array set size {
    pair_w 120 pair_l 0.5 pair_nf 40
    tail_w 80 tail_l 1 tail_nf 40
    source_w 120 source_l 1 source_nf 20
    pcas_w 60 pcas_l 0.5 pcas_nf 20
    ncas_w 30 ncas_l 0.5 ncas_nf 20
    sink_w 20 sink_l 1 sink_nf 10
}
array set size $argv

proc part {name} {
    global size
    return [list $size(${name}_w) $size(${name}_l) $size(${name}_nf)]
}

schgen::begin

schgen::port ipin x_p
schgen::port ipin x_n
schgen::port opin outp
schgen::port opin outn
schgen::port ipin cmfb
schgen::port ipin vbn
schgen::port ipin vbcn
schgen::port ipin vbp
schgen::port ipin vbcp
schgen::port iopin vdd
schgen::port iopin vss

# input pair and tail
lassign [part pair] w l nf
schgen::mos nfet_01v8_lvt M1 $w $l fold_p x_p tail vss $nf
schgen::note {input pair: W L 60 um2 for 1 mV sigma}
schgen::mos nfet_01v8_lvt M2 $w $l fold_n x_n tail vss $nf
lassign [part tail] w l nf
schgen::mos nfet_01v8 M3 $w $l tail vbn vss vss $nf
schgen::note {tail: 20x the bias diode}

# top sources
lassign [part source] w l nf
schgen::mos pfet_01v8 M4 $w $l fold_p vbp vdd vdd $nf
schgen::note {top sources: standard vt at L 1 for output resistance}
schgen::mos pfet_01v8 M5 $w $l fold_n vbp vdd vdd $nf

# pmos cascodes
lassign [part pcas] w l nf
schgen::mos pfet_01v8 M6 $w $l outp vbcp fold_p vdd $nf
schgen::note {pmos cascodes: standard vt for output resistance}
schgen::mos pfet_01v8 M7 $w $l outn vbcp fold_n vdd $nf

# nmos cascodes
lassign [part ncas] w l nf
schgen::mos nfet_01v8 M8 $w $l outp vbcn sink_p vss $nf
schgen::note {nmos cascodes: short L, they need only keep the sinks in saturation}
schgen::mos nfet_01v8 M9 $w $l outn vbcn sink_n vss $nf

# sinks, half fixed and half steered by cmfb
lassign [part sink] w l nf
schgen::mos nfet_01v8 M10 $w $l sink_p vbn vss vss $nf
schgen::note {fixed half of the sinks}
schgen::mos nfet_01v8 M11 $w $l sink_n vbn vss vss $nf
schgen::mos nfet_01v8 M12 $w $l sink_p cmfb vss vss $nf
schgen::note {steered half, nominal gate vbcm}
schgen::mos nfet_01v8 M13 $w $l sink_n cmfb vss vss $nf

# wire-load estimates
foreach {net value} {outp 20f outn 20f fold_p 8f fold_n 8f tail 5f sink_p 4f sink_n 4f cmfb 10f} {
    schgen::wire Cwire_$net $value $net vss
}
schgen::note {wire-load estimates: outputs 20 fF to the array and comparator, folding nodes 8 fF, cmfb line 10 fF}

schgen::save palmac_ota
