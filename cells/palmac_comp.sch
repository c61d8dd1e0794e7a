v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling plates} -1340 -560 0 0 0.3 0.3 {}
T {bottom plates on the outputs in phase 1 and on the thresholds in phase 2.
Top plates sit on vcm until phi2e falls, so each gate carries its output
less its threshold, and the output common mode cancels in the pair} -1340 -520 0 0 0.2 0.2 {}
T {output switches: lvt 16 / 32 um, so both plates settle
alike with outputs 0.8 V apart; 8 / 16 um left 2.4 mV} -1290 -290 0 0 0.15 0.15 {}
T {plates: 22 x 22 um, 1 pF,
the OTA's phase-1 load} -1000 -260 0 0 0.15 0.15 {}
T {threshold switches: lvt 4 / 8 um, a plate
settles to 0.1 % well inside phase 2} -1290 200 0 0 0.15 0.15 {}
T {top caps: 11 x 11 um, 0.25 pF, so the plates
load the outputs enough in phase 1 for the reset
loop's phase margin; gates then take 0.7 of a step} -800 -40 0 0 0.15 0.15 {}
T {top switches: as the threshold ones,
equal release charge on both gates} -820 200 0 0 0.15 0.15 {}
T {strongarm} -60 -560 0 0 0.3 0.3 {}
T {set-reset latch} 1700 -560 0 0 0.3 0.3 {}
T {precharge: 1 um,
reset within 1 ns of seqclk} -520 -480 0 0 0.15 0.15 {}
T {latch pmos: 2 um2} -150 -470 0 0 0.15 0.15 {}
T {latch nmos: 2 um2,
latch share near 1 mV} -150 -320 0 0 0.15 0.15 {}
T {strongarm pair: 8 um2, its offset
divided by the preamp's gain} -280 -110 0 0 0.15 0.15 {}
T {preamp} -40 30 0 0 0.3 0.3 {}
T {static, so the strobe's kick stays off the plates} -200 60 0 0 0.15 0.15 {}
T {loads: 56 kohm, 0.46 V below vdd at tt, so
the strongarm pair is not overdriven and the
latch's share of the offset stays small} -440 140 0 0 0.15 0.15 {}
T {input pair: w l 32 um2, 0.85 mV
sigma a pair, l 1 for gm} -440 230 0 0 0.15 0.15 {}
T {tail: 10 kohm, 17 uA at tt} 30 360 0 0 0.15 0.15 {}
T {tail: 4 um, 1.4 ns
to decide at 1 mV} 30 -80 0 0 0.15 0.15 {}
T {buffers: same load on both latch
nodes whatever dec holds} 1500 -250 0 0 0.15 0.15 {}
T {nor gates: small, into the bridge load} 1780 -190 0 0 0.15 0.15 {}
T {wire-load estimates: 3 fF inside, 10 fF on dec and decb to the bridge,
5 fF on each top plate, 20 fF from each bottom plate to the substrate} -300 560 0 0 0.2 0.2 {}
N -400 -500 400 -500 {lab=vdd}
N -400 -500 -400 -450 {lab=vdd}
N -180 -500 -180 -450 {lab=vdd}
N -80 -500 -80 -450 {lab=vdd}
N 80 -500 80 -450 {lab=vdd}
N 180 -500 180 -450 {lab=vdd}
N 400 -500 400 -450 {lab=vdd}
N -400 0 400 0 {lab=vss}
N 0 -30 0 0 {lab=vss}
N -180 -390 -180 -370 {lab=latchp}
N -180 -370 -180 -350 {lab=latchp}
N -80 -390 -80 -370 {lab=latchp}
N -180 -370 -80 -370 {lab=latchp}
N 180 -390 180 -370 {lab=latchn}
N 180 -370 180 -350 {lab=latchn}
N 80 -390 80 -370 {lab=latchn}
N 80 -370 180 -370 {lab=latchn}
N -180 -290 -180 -240 {lab=left}
N -400 -390 -400 -240 {lab=left}
N -400 -240 -300 -240 {lab=left}
N -300 -240 -180 -240 {lab=left}
N -300 -240 -300 -210 {lab=left}
N 180 -290 180 -240 {lab=right}
N 400 -390 400 -240 {lab=right}
N 300 -240 400 -240 {lab=right}
N 180 -240 300 -240 {lab=right}
N 300 -240 300 -210 {lab=right}
N -300 -150 -300 -120 {lab=tail}
N 300 -150 300 -120 {lab=tail}
N 0 -120 0 -90 {lab=tail}
N -300 -120 0 -120 {lab=tail}
N 0 -120 300 -120 {lab=tail}
N 400 -500 1580 -500 {lab=vdd}
N -1300 -180 -1230 -180 {lab=outp}
N -1230 -180 -1230 -120 {lab=outp}
N -1170 -180 -1170 -120 {lab=botp}
N -1170 -180 -1100 -180 {lab=botp}
N -1100 -180 -930 -180 {lab=botp}
N -1100 -180 -1100 80 {lab=botp}
N -1300 80 -1230 80 {lab=thp}
N -1230 80 -1230 140 {lab=thp}
N -1170 80 -1170 140 {lab=botp}
N -1170 80 -1100 80 {lab=botp}
N -870 -180 -820 -180 {lab=topp}
N -820 -180 -760 -180 {lab=topp}
N -820 -180 -820 -130 {lab=topp}
N -400 -180 -340 -180 {lab=prep}
N -760 -180 -760 80 {lab=topp}
N -760 80 -730 80 {lab=topp}
N -730 80 -730 140 {lab=topp}
N -670 80 -670 140 {lab=vcm}
N -670 80 -600 80 {lab=vcm}
N 1230 -180 1300 -180 {lab=outn}
N 1230 -180 1230 -120 {lab=outn}
N 1170 -180 1170 -120 {lab=botn}
N 1100 -180 1170 -180 {lab=botn}
N 930 -180 1100 -180 {lab=botn}
N 1100 -180 1100 80 {lab=botn}
N 1230 80 1300 80 {lab=thn}
N 1230 80 1230 140 {lab=thn}
N 1170 80 1170 140 {lab=botn}
N 1100 80 1170 80 {lab=botn}
N 820 -180 870 -180 {lab=topn}
N 760 -180 820 -180 {lab=topn}
N 820 -180 820 -130 {lab=topn}
N 340 -180 400 -180 {lab=pren}
N 760 -180 760 80 {lab=topn}
N 730 80 760 80 {lab=topn}
N 730 80 730 140 {lab=topn}
N 670 80 670 140 {lab=vcm}
N 600 80 670 80 {lab=vcm}
N -200 100 -120 100 {lab=vdd}
N -120 100 120 100 {lab=vdd}
N -120 100 -120 130 {lab=vdd}
N 120 100 120 130 {lab=vdd}
N -120 190 -120 220 {lab=pren}
N 120 190 120 220 {lab=prep}
N -220 250 -160 250 {lab=topp}
N 160 250 220 250 {lab=topn}
N -120 280 -120 310 {lab=common}
N 120 280 120 310 {lab=common}
N -120 310 0 310 {lab=common}
N 0 310 120 310 {lab=common}
N 0 310 0 340 {lab=common}
N 1540 -420 1540 -320 {lab=latchp}
N 1520 -370 1540 -370 {lab=latchp}
N 1580 -390 1580 -350 {lab=setp}
N 1580 -370 1620 -370 {lab=setp}
N 1580 -500 1580 -450 {lab=vdd}
N 1540 -120 1540 -20 {lab=latchn}
N 1520 -70 1540 -70 {lab=latchn}
N 1580 -90 1580 -50 {lab=setn}
N 1580 -70 1620 -70 {lab=setn}
N 1780 -410 1780 -390 {lab=#net1}
N 1780 -330 1780 -300 {lab=dec}
N 1780 -300 1780 -280 {lab=dec}
N 1780 -300 1880 -300 {lab=dec}
N 1880 -300 1880 -280 {lab=dec}
N 1880 -300 1920 -300 {lab=dec}
N 2080 -410 2080 -390 {lab=#net2}
N 2080 -330 2080 -300 {lab=decb}
N 2080 -300 2080 -280 {lab=decb}
N 2080 -300 2180 -300 {lab=decb}
N 2180 -300 2180 -280 {lab=decb}
N 2180 -300 2220 -300 {lab=decb}
C {devices/ipin.sym} -1600 -560 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -1600 -530 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1600 -500 0 0 {name=p3 lab=thp}
C {devices/ipin.sym} -1600 -470 0 0 {name=p4 lab=thn}
C {devices/ipin.sym} -1600 -440 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -1600 -410 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} -1600 -380 0 0 {name=p7 lab=phi1b}
C {devices/ipin.sym} -1600 -350 0 0 {name=p8 lab=phi2}
C {devices/ipin.sym} -1600 -320 0 0 {name=p9 lab=phi2b}
C {devices/ipin.sym} -1600 -290 0 0 {name=p10 lab=phi2e}
C {devices/ipin.sym} -1600 -260 0 0 {name=p11 lab=phi2eb}
C {devices/ipin.sym} -1600 -230 0 0 {name=p12 lab=strobe}
C {devices/opin.sym} -1540 -200 0 0 {name=p13 lab=dec}
C {devices/opin.sym} -1540 -170 0 0 {name=p14 lab=decb}
C {devices/iopin.sym} -1600 -140 0 1 {name=p15 lab=vdd}
C {devices/iopin.sym} -1600 -110 0 1 {name=p16 lab=vss}
C {devices/lab_pin.sym} -1300 -180 0 0 {name=l20 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -200 1 0 {name=M20 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1200 -220 0 0 {name=l21 lab=phi1}
C {devices/lab_pin.sym} -1200 -180 3 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -100 3 0 {name=M21 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1200 -80 0 0 {name=l23 lab=phi1b}
C {devices/lab_pin.sym} -1200 -120 1 0 {name=l27 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 -180 1 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1300 80 0 0 {name=l28 lab=thp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 60 1 0 {name=M22 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1200 40 0 0 {name=l29 lab=phi2}
C {devices/lab_pin.sym} -1200 80 3 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 160 3 0 {name=M23 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1200 180 0 0 {name=l31 lab=phi2b}
C {devices/lab_pin.sym} -1200 140 1 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 60 1 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -700 40 0 0 {name=l33 lab=phi2e}
C {devices/lab_pin.sym} -700 80 3 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 160 3 0 {name=M25 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -700 180 0 0 {name=l35 lab=phi2eb}
C {devices/lab_pin.sym} -700 140 1 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -600 80 0 1 {name=l37 lab=vcm}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l38 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 1 0 {name=M26 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l39 lab=phi1}
C {devices/lab_pin.sym} 1200 -180 3 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 3 0 {name=M27 L=0.35 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -80 0 1 {name=l76 lab=phi1b}
C {devices/lab_pin.sym} 1200 -120 1 0 {name=l77 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -180 3 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 80 0 1 {name=l78 lab=thn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 1 0 {name=M28 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 40 0 1 {name=l79 lab=phi2}
C {devices/lab_pin.sym} 1200 80 3 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 160 3 0 {name=M29 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l81 lab=phi2b}
C {devices/lab_pin.sym} 1200 140 1 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 1 0 {name=M30 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 40 0 1 {name=l83 lab=phi2e}
C {devices/lab_pin.sym} 700 80 3 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 160 3 0 {name=M31 L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 180 0 1 {name=l104 lab=phi2eb}
C {devices/lab_pin.sym} 700 140 1 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 600 80 0 0 {name=l106 lab=vcm}
C {devices/lab_pin.sym} -760 -180 3 0 {name=l107 lab=topp}
C {devices/lab_pin.sym} 760 -180 3 0 {name=l108 lab=topn}
C {devices/lab_pin.sym} -1100 -180 3 0 {name=l109 lab=botp}
C {devices/lab_pin.sym} 1100 -180 3 0 {name=l110 lab=botn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -100 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -820 -70 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -100 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} -400 -180 0 0 {name=l119 lab=prep}
C {devices/lab_pin.sym} 400 -180 0 1 {name=l120 lab=pren}
C {devices/lab_pin.sym} -200 100 0 0 {name=l121 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -120 160 0 0 {name=R1 W=1 L=146 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 160 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 160 0 1 {name=R2 W=1 L=146 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 160 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -140 250 0 0 {name=M1 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 250 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 250 0 1 {name=M2 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 250 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} -220 250 0 0 {name=l126 lab=topp}
C {devices/lab_pin.sym} 220 250 0 1 {name=l127 lab=topn}
C {devices/lab_pin.sym} -120 205 0 0 {name=l128 lab=pren}
C {devices/lab_pin.sym} 120 205 0 1 {name=l129 lab=prep}
C {sky130_fd_pr/res_high_po.sym} 0 370 0 0 {name=R3 W=1 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 370 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 0 400 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 0 310 0 1 {name=l136 lab=common}
C {devices/capa.sym} 800 650 0 0 {name=Cwire_prep m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 800 620 0 0 {name=l132 lab=prep}
C {devices/lab_pin.sym} 800 680 0 0 {name=l133 lab=vss}
C {devices/capa.sym} 900 650 0 0 {name=Cwire_pren m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 620 0 0 {name=l134 lab=pren}
C {devices/lab_pin.sym} 900 680 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} -400 -500 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -400 0 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -420 -420 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -420 0 0 {name=l3 lab=strobe}
C {devices/lab_pin.sym} -400 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -420 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l5 lab=latchn}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -420 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -420 0 1 {name=l7 lab=strobe}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -420 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -420 0 0 {name=l9 lab=strobe}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 1 {name=M9 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l11 lab=latchp}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 1 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l13 lab=strobe}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -320 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -320 0 0 {name=l15 lab=latchn}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 1 {name=M7 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l17 lab=latchp}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 -180 0 0 {name=M3 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 1 {name=M4 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l25 lab=strobe}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -420 0 0 {name=M15p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -320 0 0 {name=M15n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -320 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1580 -290 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l44 lab=latchp}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l45 lab=setp}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -120 0 0 {name=M16p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -120 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -20 0 0 {name=M16n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -20 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1580 10 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l50 lab=latchn}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l51 lab=setn}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -440 0 0 {name=M17pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -440 0 0 {name=l52 lab=setn}
C {devices/lab_pin.sym} 1780 -440 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1780 -470 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -360 0 0 {name=M17pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -360 0 0 {name=l55 lab=decb}
C {devices/lab_pin.sym} 1780 -360 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -250 0 0 {name=M17na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -250 0 0 {name=l57 lab=setn}
C {devices/lab_pin.sym} 1780 -250 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1780 -220 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -250 0 0 {name=M17nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -250 0 0 {name=l60 lab=decb}
C {devices/lab_pin.sym} 1880 -250 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1880 -220 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l63 lab=dec}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -440 0 0 {name=M18pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -440 0 0 {name=l64 lab=setp}
C {devices/lab_pin.sym} 2080 -440 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2080 -470 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -360 0 0 {name=M18pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -360 0 0 {name=l67 lab=dec}
C {devices/lab_pin.sym} 2080 -360 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -250 0 0 {name=M18na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -250 0 0 {name=l69 lab=setp}
C {devices/lab_pin.sym} 2080 -250 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2080 -220 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -250 0 0 {name=M18nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -250 0 0 {name=l72 lab=dec}
C {devices/lab_pin.sym} 2180 -250 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2180 -220 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l75 lab=decb}
C {devices/capa.sym} -300 650 0 0 {name=Cwire_topp m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -300 620 0 0 {name=l111 lab=topp}
C {devices/lab_pin.sym} -300 680 0 0 {name=l112 lab=vss}
C {devices/capa.sym} -200 650 0 0 {name=Cwire_topn m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -200 620 0 0 {name=l113 lab=topn}
C {devices/lab_pin.sym} -200 680 0 0 {name=l114 lab=vss}
C {devices/capa.sym} -100 650 0 0 {name=Cwire_botp m=1 value=20f footprint=1206 device="bottom plate estimate"}
C {devices/lab_pin.sym} -100 620 0 0 {name=l115 lab=botp}
C {devices/lab_pin.sym} -100 680 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 0 650 0 0 {name=Cwire_botn m=1 value=20f footprint=1206 device="bottom plate estimate"}
C {devices/lab_pin.sym} 0 620 0 0 {name=l117 lab=botn}
C {devices/lab_pin.sym} 0 680 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 100 650 0 0 {name=Cwire_left m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 620 0 0 {name=l84 lab=left}
C {devices/lab_pin.sym} 100 680 0 0 {name=l85 lab=vss}
C {devices/capa.sym} 200 650 0 0 {name=Cwire_right m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 620 0 0 {name=l86 lab=right}
C {devices/lab_pin.sym} 200 680 0 0 {name=l87 lab=vss}
C {devices/capa.sym} 300 650 0 0 {name=Cwire_latchp m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 620 0 0 {name=l88 lab=latchp}
C {devices/lab_pin.sym} 300 680 0 0 {name=l89 lab=vss}
C {devices/capa.sym} 400 650 0 0 {name=Cwire_latchn m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 620 0 0 {name=l90 lab=latchn}
C {devices/lab_pin.sym} 400 680 0 0 {name=l91 lab=vss}
C {devices/capa.sym} 500 650 0 0 {name=Cwire_tail m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 620 0 0 {name=l92 lab=tail}
C {devices/lab_pin.sym} 500 680 0 0 {name=l93 lab=vss}
C {devices/capa.sym} 600 650 0 0 {name=Cwire_dec m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 620 0 0 {name=l94 lab=dec}
C {devices/lab_pin.sym} 600 680 0 0 {name=l95 lab=vss}
C {devices/capa.sym} 700 650 0 0 {name=Cwire_decb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 620 0 0 {name=l96 lab=decb}
C {devices/lab_pin.sym} 700 680 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l98 lab=latchp}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l99 lab=latchn}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l100 lab=left}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l101 lab=right}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l102 lab=tail}
