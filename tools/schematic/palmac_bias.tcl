source [file join [file dirname [info script]] schgen.tcl]

array set size {
    core_l 28 shift_l 80
    pdiode_w 6 ndiode_w 4
    pcas_w 3 pcas_l 0.5
    ncas_w 3 ncas_l 0.5
    rcas_w 1.5 pair_w 3 pair_l 0.5 sink_w 1
}
array set size $argv

schgen::begin

schgen::port opin vbn
schgen::port opin vbcn
schgen::port opin vbp
schgen::port opin vbcp
schgen::port opin vbcm
schgen::port iopin vdd
schgen::port iopin vss

set pw $size(pdiode_w)
set nw $size(ndiode_w)

# constant-gm core
schgen::mos pfet_01v8 MP1 $pw 1 vbp vbp vdd vdd 1
schgen::note {pmos diode: 1/20 of a top source}
schgen::mos pfet_01v8 MP2 $pw 1 vbn vbp vdd vdd 1
schgen::mos nfet_01v8 MN1 $nw 1 vbn vbn vss vss 2
schgen::note {nmos diode: 1/20 of the tail}
schgen::mos nfet_01v8 MN2 [expr {4 * $nw}] 1 vbp vbn degen vss 8
schgen::note {4x the diode}
schgen::res R1 1 $size(core_l) degen vss vss
schgen::note {sets gm of MN1 near 1/R1}

# cmfb reference, a 1/10 replica of one ota half whose steered sink is diode-connected through its cascode
schgen::mos pfet_01v8 MR1 [expr {2 * $pw}] 1 rfold vbp vdd vdd 2
schgen::note {replica top source}
schgen::mos pfet_01v8 MR2 [expr {2 * $size(pcas_w)}] $size(pcas_l) vbcm vbcp rfold vdd 2
schgen::mos nfet_01v8_lvt MR3 [expr {2 * $size(pair_w)}] $size(pair_l) rfold vbcn rtail vss 2
schgen::note {replica input device, keeps the tail drain low}
schgen::mos nfet_01v8 MR4 $nw 1 rtail vbn vss vss 2
schgen::mos nfet_01v8 MR5 [expr {2 * $size(rcas_w)}] $size(ncas_l) vbcm vbcn rsink vss 2
schgen::mos nfet_01v8 MR6 [expr {2 * $size(sink_w)}] 1 rsink vbn vss vss 1
schgen::note {fixed sink replica}
schgen::mos nfet_01v8 MR7 [expr {2 * $size(sink_w)}] 1 rsink vbcm vss vss 1
schgen::note {steered sink replica}
schgen::mim CR1 10 10 vbcm vss
schgen::note {holds vbcm against the cmfb kicks}

# nmos cascode bias
schgen::mos pfet_01v8 MP4 $pw 1 vbcn vbp vdd vdd 1
schgen::mos nfet_01v8 MN4 $size(ncas_w) $size(ncas_l) vbcn vbcn nshift vss 2
schgen::note {density of the nmos cascodes}
schgen::res R2 1 $size(shift_l) nshift vss vss
schgen::note {sink drain held near 0.2 V}

# pmos cascode bias
schgen::mos nfet_01v8 MN5 $nw 1 vbcp vbn vss vss 2
schgen::mos pfet_01v8 MP5 $size(pcas_w) $size(pcas_l) vbcp vbcp pshift vdd 1
schgen::note {density of the pmos cascodes}
schgen::res R3 1 $size(shift_l) vdd pshift vss
schgen::note {source drain held near 0.2 V}

# start-up
schgen::mos pfet_01v8_lvt MS1 0.42 8 kick vss pull1 vdd 1
schgen::note {weak pull-up, about 1 uA}
schgen::mos pfet_01v8_lvt MS4 0.42 8 pull1 vss pull2 vdd 1
schgen::mos pfet_01v8_lvt MS5 0.42 8 pull2 vss vdd vdd 1
schgen::mos nfet_01v8 MS2 $nw 1 kick vbn vss vss 2
schgen::mos nfet_01v8 MS3 1 1 vdd kick vbn vss 1
schgen::note {off once vbn is up}

# wire-load estimates
foreach net {vbn vbcn vbp vbcp vbcm} {
    schgen::wire Cwire_$net 20f $net vss
}
schgen::note {wire-load estimates: 20 fF on each bias line, about 150 um of metal2 to the OTA and CMFB}

schgen::save palmac_bias
