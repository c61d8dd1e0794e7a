source [file join [file dirname [info script]] schgen.tcl]
schgen::begin

foreach {kind net} {
    ipin outp ipin outn ipin thp ipin thn ipin strobe
    opin dec opin decb iopin vdd iopin vss
} {
    schgen::port $kind $net
}

# kickback filters
# Every input gets the same RC, so the kick of the deciding pair (outp and thp at a large threshold)
# is common to both gates and the source impedances of integrator and threshold drop out of the offset.
foreach {number net} {1 outp 2 outn 3 thp 4 thn} {
    schgen::res R$number 1 6 $net gate$net vss
    schgen::mim C$number 15 15 gate$net vss
}
schgen::note {kick filter: 2.3 kohm and 0.47 pF on every input, so the kicks of the deciding pair cancel}

# input pairs, outp and thn share the left drain
schgen::mos nfet_01v8 M1 32 1 left gateoutp tail vss 8
schgen::note {input pair: w l 32 um2, 0.85 mV sigma a pair, l 1 for gm}
schgen::mos nfet_01v8 M2 32 1 right gateoutn tail vss 8
schgen::mos nfet_01v8 M3 32 1 left gatethn tail vss 8
schgen::mos nfet_01v8 M4 32 1 right gatethp tail vss 8
schgen::mos nfet_01v8 M5 4 0.15 tail strobe vss vss
schgen::note {tail: 4 um, 1.4 ns to decide at 1 mV}

# regenerative latch
schgen::mos nfet_01v8 M6 4 0.5 latchp latchn left vss
schgen::note {latch nmos: 2 um2, keeps the latch share near 1 mV}
schgen::mos nfet_01v8 M7 4 0.5 latchn latchp right vss
schgen::mos pfet_01v8 M8 4 0.5 latchp latchn vdd vdd
schgen::note {latch pmos: 2 um2}
schgen::mos pfet_01v8 M9 4 0.5 latchn latchp vdd vdd

# precharge
schgen::mos pfet_01v8 M10 1 0.15 latchp strobe vdd vdd
schgen::note {precharge: 1 um, reset well inside the phase 2 gap}
schgen::mos pfet_01v8 M11 1 0.15 latchn strobe vdd vdd
schgen::mos pfet_01v8 M12 1 0.15 left strobe vdd vdd
schgen::mos pfet_01v8 M13 1 0.15 right strobe vdd vdd

# buffers keep the set-reset state off the latch nodes
schgen::inv M15 latchp setp 1 2
schgen::note {buffer: same load on both latch nodes whatever dec holds}
schgen::inv M16 latchn setn 1 2

# set-reset latch, setp sets dec
schgen::nor2 M17 setn decb dec 1 2
schgen::note {set-reset latch: small gates into the bridge load}
schgen::nor2 M18 setp dec decb 1 2

# wire-load estimates
foreach {net value} {gateoutp 3f gateoutn 3f gatethp 3f gatethn 3f left 3f right 3f latchp 3f latchn 3f tail 3f dec 10f decb 10f} {
    schgen::wire Cwire_$net $value $net vss
}
schgen::note {wire-load estimates: 3 fF inside, 10 fF on dec and decb to the bridge}

schgen::save palmac_comp
