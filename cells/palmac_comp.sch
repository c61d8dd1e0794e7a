v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} -60 -560 0 0 0.3 0.3 {}
T {set-reset latch} 900 -560 0 0 0.3 0.3 {}
T {precharge: 1 um,
reset well inside the gap} -520 -480 0 0 0.15 0.15 {}
T {latch pmos: 2 um2} -150 -470 0 0 0.15 0.15 {}
T {latch nmos: 2 um2,
latch share near 1 mV} -150 -320 0 0 0.15 0.15 {}
T {input pair: w l 32 um2, 0.85 mV
sigma a pair, l 1 for gm. One pair decides} -440 -130 0 0 0.15 0.15 {}
T {tail: 4 um, 1.4 ns
to decide at 1 mV, on strobe_d} 30 -80 0 0 0.15 0.15 {}
T {buffers: same load on both latch
nodes whatever dec holds} 700 -250 0 0 0.15 0.15 {}
T {nor gates: small, into the bridge load} 980 -190 0 0 0.15 0.15 {}
T {wire-load estimates: 3 fF inside, 5 fF on the plates, 10 fF on dec and decb to the bridge} -300 290 0 0 0.2 0.2 {}
T {threshold sampling} -860 -400 0 0 0.3 0.3 {}
T {phi2 puts thp and thn on the plates while the sense nodes sit at vdd, phi1e moves
the plates to outp and outn, so each sense node steps by its output minus its threshold
and the pair compares the two steps at one common mode} -860 -370 0 0 0.15 0.15 {}
T {sampling capacitors: 15 x 15 um, 0.46 pF against about
0.25 pF of pair gate, so about two thirds of the difference
reaches the gates} -860 -100 0 0 0.15 0.15 {}
T {sense reset to vdd: 1 / 0.15 um, opens 1 ns before
the plates move. The pair then keeps its drive at 1.6 V
and -40 C after the kick of the tail} -620 -320 0 0 0.15 0.15 {}
T {plate switches: low vt nmos 2 um and pmos 4 um, the plate settles before
the strobe at mid-rail, larger ones inject more charge on release.
threshold switches: minimum, phase 2 leaves 45 ns to settle} -860 260 0 0 0.15 0.15 {}
T {plate connect and release: the plates follow the outputs from the rise of phi1e,
the earliest point of the hold, and are let go before the pair draws current,
so the sense nodes float alone while the latch decides. Their kicks then
see two equal capacitive networks whatever the threshold, and none of it
reaches outp and outn} -900 420 0 0 0.15 0.15 {}
T {release gates: minimum, the plate switch gates are about 10 fF} -900 530 0 0 0.15 0.15 {}
T {strobe delay: two inverters, about 100 ps after the plates open} -560 530 0 0 0.15 0.15 {}
T {plate hold: 12 x 12 um, 0.3 pF, holds the sense nodes
within about 0.5 V of vdd when the pair turns on, and the
kick lands on two equal networks} -360 60 0 0 0.15 0.15 {}
T {reset gate: minimum} -160 830 0 0 0.15 0.15 {}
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
N -480 -180 -340 -180 {lab=sensep}
N 340 -180 480 -180 {lab=sensen}
N 740 -420 740 -320 {lab=latchp}
N 720 -370 740 -370 {lab=latchp}
N 780 -390 780 -350 {lab=setp}
N 780 -370 820 -370 {lab=setp}
N 780 -500 780 -450 {lab=vdd}
N 400 -500 780 -500 {lab=vdd}
N 740 -120 740 -20 {lab=latchn}
N 720 -70 740 -70 {lab=latchn}
N 780 -90 780 -50 {lab=setn}
N 780 -70 820 -70 {lab=setn}
N 980 -410 980 -390 {lab=#net1}
N 980 -330 980 -300 {lab=dec}
N 980 -300 980 -280 {lab=dec}
N 980 -300 1080 -300 {lab=dec}
N 1080 -300 1080 -280 {lab=dec}
N 1080 -300 1120 -300 {lab=dec}
N 1280 -410 1280 -390 {lab=#net2}
N 1280 -330 1280 -300 {lab=decb}
N 1280 -300 1280 -280 {lab=decb}
N 1280 -300 1380 -300 {lab=decb}
N 1380 -300 1380 -280 {lab=decb}
N 1380 -300 1420 -300 {lab=decb}
N -300 -120 0 -120 {lab=tail}
N 0 -120 300 -120 {lab=tail}
N -480 -120 -480 -60 {lab=plate_p}
N -580 -60 -480 -60 {lab=plate_p}
N -680 -60 -580 -60 {lab=plate_p}
N -680 -60 -680 -10 {lab=plate_p}
N -580 -60 -580 -10 {lab=plate_p}
N -680 50 -680 60 {lab=outp}
N -580 50 -580 60 {lab=outp}
N -680 60 -580 60 {lab=outp}
N -680 140 -680 150 {lab=plate_p}
N -580 140 -580 150 {lab=plate_p}
N -680 140 -580 140 {lab=plate_p}
N -680 210 -680 220 {lab=thp}
N -580 210 -580 220 {lab=thp}
N -680 220 -580 220 {lab=thp}
N -440 -220 -440 -180 {lab=sensep}
N 480 -120 480 -60 {lab=plate_n}
N 480 -60 580 -60 {lab=plate_n}
N 580 -60 680 -60 {lab=plate_n}
N 680 -60 680 -10 {lab=plate_n}
N 580 -60 580 -10 {lab=plate_n}
N 680 50 680 60 {lab=outn}
N 580 50 580 60 {lab=outn}
N 580 60 680 60 {lab=outn}
N 680 140 680 150 {lab=plate_n}
N 580 140 580 150 {lab=plate_n}
N 580 140 680 140 {lab=plate_n}
N 680 210 680 220 {lab=thn}
N 580 210 580 220 {lab=thn}
N 580 220 680 220 {lab=thn}
N 440 -220 440 -180 {lab=sensen}
N -840 630 -840 640 {}
N -840 700 -840 720 {}
N -840 720 -840 740 {}
N -840 720 -760 720 {}
N -760 720 -760 740 {}
N -760 720 -700 720 {}
N -660 670 -660 770 {}
N -620 700 -620 740 {}
N -700 720 -660 720 {}
N -620 720 -560 720 {}
N -460 670 -460 770 {}
N -420 700 -420 740 {}
N -500 720 -460 720 {}
N -420 720 -360 720 {}
N -360 720 -320 720 {}
N -320 670 -320 770 {}
N -280 700 -280 740 {}
N -280 720 -220 720 {}
N -480 -60 -380 -60 {lab=plate_p}
N 380 -60 480 -60 {lab=plate_n}
N -140 670 -140 770 {}
N -100 700 -100 740 {}
N -180 720 -140 720 {}
N -100 720 -40 720 {}
N 60 670 60 770 {}
N 100 700 100 740 {}
N 20 720 60 720 {}
N 100 720 160 720 {}
C {devices/lab_pin.sym} -400 -500 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -400 0 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -420 -420 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -420 0 0 {name=l3 lab=strobe_d}
C {devices/lab_pin.sym} -400 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -420 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l5 lab=latchn}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -420 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -420 0 1 {name=l7 lab=strobe_d}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -420 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -420 0 0 {name=l9 lab=strobe_d}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 1 {name=M9 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l11 lab=latchp}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 1 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l13 lab=strobe_d}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -320 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -320 0 0 {name=l15 lab=latchn}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 1 {name=M7 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l17 lab=latchp}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -320 -180 0 0 {name=M1 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 1 {name=M2 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l25 lab=strobe_d}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -150 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -150 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -420 0 0 {name=M15p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -420 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 -320 0 0 {name=M15n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -320 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 780 -290 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l44 lab=latchp}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l45 lab=setp}
C {sky130_fd_pr/pfet_01v8.sym} 760 -120 0 0 {name=M16p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -120 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 -20 0 0 {name=M16n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -20 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 780 10 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l50 lab=latchn}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l51 lab=setn}
C {sky130_fd_pr/pfet_01v8.sym} 960 -440 0 0 {name=M17pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l52 lab=setn}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -360 0 0 {name=M17pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -360 0 0 {name=l55 lab=decb}
C {devices/lab_pin.sym} 980 -360 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 -250 0 0 {name=M17na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -250 0 0 {name=l57 lab=setn}
C {devices/lab_pin.sym} 980 -250 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 980 -220 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -250 0 0 {name=M17nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l60 lab=decb}
C {devices/lab_pin.sym} 1080 -250 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l63 lab=dec}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -440 0 0 {name=M18pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -440 0 0 {name=l64 lab=setp}
C {devices/lab_pin.sym} 1280 -440 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1280 -470 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -360 0 0 {name=M18pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -360 0 0 {name=l67 lab=dec}
C {devices/lab_pin.sym} 1280 -360 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -250 0 0 {name=M18na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l69 lab=setp}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -250 0 0 {name=M18nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -250 0 0 {name=l72 lab=dec}
C {devices/lab_pin.sym} 1380 -250 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1380 -220 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l75 lab=decb}
C {devices/capa.sym} 100 350 0 0 {name=Cwire_left m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 320 0 0 {name=l84 lab=left}
C {devices/lab_pin.sym} 100 380 0 0 {name=l85 lab=vss}
C {devices/capa.sym} 200 350 0 0 {name=Cwire_right m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 320 0 0 {name=l86 lab=right}
C {devices/lab_pin.sym} 200 380 0 0 {name=l87 lab=vss}
C {devices/capa.sym} 300 350 0 0 {name=Cwire_latchp m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 320 0 0 {name=l88 lab=latchp}
C {devices/lab_pin.sym} 300 380 0 0 {name=l89 lab=vss}
C {devices/capa.sym} 400 350 0 0 {name=Cwire_latchn m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 320 0 0 {name=l90 lab=latchn}
C {devices/lab_pin.sym} 400 380 0 0 {name=l91 lab=vss}
C {devices/capa.sym} 500 350 0 0 {name=Cwire_tail m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 320 0 0 {name=l92 lab=tail}
C {devices/lab_pin.sym} 500 380 0 0 {name=l93 lab=vss}
C {devices/capa.sym} 600 350 0 0 {name=Cwire_dec m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 320 0 0 {name=l94 lab=dec}
C {devices/lab_pin.sym} 600 380 0 0 {name=l95 lab=vss}
C {devices/capa.sym} 700 350 0 0 {name=Cwire_decb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 700 320 0 0 {name=l96 lab=decb}
C {devices/lab_pin.sym} 700 380 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l98 lab=latchp}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l99 lab=latchn}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l100 lab=left}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l101 lab=right}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l102 lab=tail}
C {devices/ipin.sym} -1000 -560 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -1000 -530 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1000 -500 0 0 {name=p3 lab=thp}
C {devices/ipin.sym} -1000 -470 0 0 {name=p4 lab=thn}
C {devices/ipin.sym} -1000 -380 0 0 {name=p12 lab=phi1e}
C {devices/ipin.sym} -1000 -350 0 0 {name=p13 lab=phi2}
C {devices/ipin.sym} -1000 -320 0 0 {name=p14 lab=phi2b}
C {devices/ipin.sym} -1000 -290 0 0 {name=p15 lab=phi2e}
C {devices/ipin.sym} -1000 -260 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -940 -230 0 0 {name=p6 lab=dec}
C {devices/opin.sym} -940 -200 0 0 {name=p7 lab=decb}
C {devices/iopin.sym} -1000 -170 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -1000 -140 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} -480 -180 0 1 {name=l103 lab=sensep}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l104 lab=sensen}
C {devices/lab_pin.sym} -480 -60 0 1 {name=l27 lab=plate_p}
C {devices/lab_pin.sym} -680 60 0 0 {name=l28 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 20 0 0 {name=MS1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -720 20 0 0 {name=l29 lab=plate_on}
C {devices/lab_pin.sym} -680 20 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 20 0 1 {name=MS1p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 20 0 1 {name=l31 lab=plate_onb}
C {devices/lab_pin.sym} -580 20 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -680 140 0 0 {name=l33 lab=plate_p}
C {devices/lab_pin.sym} -680 220 0 0 {name=l34 lab=thp}
C {sky130_fd_pr/nfet_01v8.sym} -700 180 0 0 {name=MS3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -720 180 0 0 {name=l35 lab=phi2}
C {devices/lab_pin.sym} -680 180 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -560 180 0 1 {name=MS3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -540 180 0 1 {name=l37 lab=phi2b}
C {devices/lab_pin.sym} -580 180 0 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -460 -250 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -280 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -480 -250 0 0 {name=l40 lab=phi2e_b}
C {devices/lab_pin.sym} -440 -250 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l106 lab=plate_n}
C {devices/lab_pin.sym} 680 60 0 1 {name=l107 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 20 0 1 {name=MS2n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 1 {name=l108 lab=plate_on}
C {devices/lab_pin.sym} 680 20 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 20 0 0 {name=MS2p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 20 0 0 {name=l110 lab=plate_onb}
C {devices/lab_pin.sym} 580 20 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 680 140 0 1 {name=l112 lab=plate_n}
C {devices/lab_pin.sym} 680 220 0 1 {name=l113 lab=thn}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 1 {name=MS4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 180 0 1 {name=l114 lab=phi2}
C {devices/lab_pin.sym} 680 180 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 180 0 0 {name=MS4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 180 0 0 {name=l116 lab=phi2b}
C {devices/lab_pin.sym} 580 180 0 1 {name=l117 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -250 0 1 {name=MR2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -280 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l119 lab=phi2e_b}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l120 lab=vdd}
C {devices/capa.sym} -300 350 0 0 {name=Cwire_sensep m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -300 320 0 0 {name=l76 lab=sensep}
C {devices/lab_pin.sym} -300 380 0 0 {name=l77 lab=vss}
C {devices/capa.sym} -200 350 0 0 {name=Cwire_sensen m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -200 320 0 0 {name=l78 lab=sensen}
C {devices/lab_pin.sym} -200 380 0 0 {name=l79 lab=vss}
C {devices/capa.sym} -100 350 0 0 {name=Cwire_plate_p m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -100 320 0 0 {name=l80 lab=plate_p}
C {devices/lab_pin.sym} -100 380 0 0 {name=l81 lab=vss}
C {devices/capa.sym} 0 350 0 0 {name=Cwire_plate_n m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 320 0 0 {name=l82 lab=plate_n}
C {devices/lab_pin.sym} 0 380 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -860 600 0 0 {name=M45pa L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -860 670 0 0 {name=M45pb L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -860 770 0 0 {name=M45na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 770 0 0 {name=M45nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 570 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -840 600 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} -840 670 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -880 600 0 0 {name=l124 lab=phi1e_b}
C {devices/lab_pin.sym} -880 670 0 0 {name=l125 lab=strobe}
C {devices/lab_pin.sym} -880 770 0 0 {name=l126 lab=phi1e_b}
C {devices/lab_pin.sym} -800 770 0 0 {name=l127 lab=strobe}
C {devices/lab_pin.sym} -840 800 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} -840 770 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} -760 800 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} -760 770 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} -700 720 0 1 {name=l132 lab=plate_on}
C {sky130_fd_pr/pfet_01v8.sym} -640 670 0 0 {name=M46p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -640 770 0 0 {name=M46n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 640 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -620 670 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} -620 800 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} -620 770 0 1 {name=l136 lab=vss}
C {devices/lab_pin.sym} -560 720 0 1 {name=l137 lab=plate_onb}
C {devices/lab_pin.sym} -500 720 0 0 {name=l138 lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} -440 670 0 0 {name=M47p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -440 770 0 0 {name=M47n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 640 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} -420 670 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} -420 800 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} -420 770 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} -360 720 0 1 {name=l143 lab=strobe_b}
C {sky130_fd_pr/pfet_01v8.sym} -300 670 0 0 {name=M48p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 770 0 0 {name=M48n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 640 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} -280 670 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -280 800 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} -280 770 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} -220 720 0 1 {name=l148 lab=strobe_d}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 -30 0 0 {name=C5 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 0 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -30 0 0 {name=C6 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} -180 720 0 0 {name=l151 lab=phi2e}
C {sky130_fd_pr/pfet_01v8.sym} -120 670 0 0 {name=M49p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 770 0 0 {name=M49n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -100 640 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} -100 670 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} -100 800 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} -100 770 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} -40 720 0 1 {name=l156 lab=phi2e_b}
C {devices/lab_pin.sym} 20 720 0 0 {name=l157 lab=phi1e}
C {sky130_fd_pr/pfet_01v8.sym} 80 670 0 0 {name=M50p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 770 0 0 {name=M50n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 640 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 100 670 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 100 800 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 100 770 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 160 720 0 1 {name=l162 lab=phi1e_b}
