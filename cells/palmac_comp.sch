v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kick filters} -620 -320 0 0 0.3 0.3 {}
T {2.3 kohm and 0.47 pF on every input,
so the kicks of the deciding pair cancel} -620 -290 0 0 0.2 0.2 {}
T {strongarm} -60 -560 0 0 0.3 0.3 {}
T {set-reset latch} 900 -560 0 0 0.3 0.3 {}
T {precharge: 1 um,
reset well inside the gap} -520 -480 0 0 0.15 0.15 {}
T {latch pmos: 2 um2} -150 -470 0 0 0.15 0.15 {}
T {latch nmos: 2 um2,
latch share near 1 mV} -150 -320 0 0 0.15 0.15 {}
T {input pairs: w l 32 um2, 0.85 mV
sigma a pair, l 1 for gm} -440 -130 0 0 0.15 0.15 {}
T {tail: 4 um, 1.4 ns
to decide at 1 mV} 30 -80 0 0 0.15 0.15 {}
T {buffers: same load on both latch
nodes whatever dec holds} 700 -250 0 0 0.15 0.15 {}
T {nor gates: small, into the bridge load} 980 -190 0 0 0.15 0.15 {}
T {wire-load estimates: 3 fF inside, 10 fF on dec and decb to the bridge} -300 290 0 0 0.2 0.2 {}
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
N -180 -240 -100 -240 {lab=left}
N -300 -240 -300 -210 {lab=left}
N -100 -240 -100 -210 {lab=left}
N 180 -290 180 -240 {lab=right}
N 400 -390 400 -240 {lab=right}
N 300 -240 400 -240 {lab=right}
N 180 -240 300 -240 {lab=right}
N 100 -240 180 -240 {lab=right}
N 300 -240 300 -210 {lab=right}
N 100 -240 100 -210 {lab=right}
N -300 -150 -300 -120 {lab=tail}
N -100 -150 -100 -120 {lab=tail}
N 100 -150 100 -120 {lab=tail}
N 300 -150 300 -120 {lab=tail}
N -300 -120 -100 -120 {lab=tail}
N -100 -120 0 -120 {lab=tail}
N 0 -120 100 -120 {lab=tail}
N 100 -120 300 -120 {lab=tail}
N 0 -120 0 -90 {lab=tail}
N -560 -210 -560 -180 {lab=gateoutp}
N -560 -180 -480 -180 {lab=gateoutp}
N -480 -180 -340 -180 {lab=gateoutp}
N 560 -210 560 -180 {lab=gateoutn}
N 480 -180 560 -180 {lab=gateoutn}
N 340 -180 480 -180 {lab=gateoutn}
N -560 150 -560 180 {lab=gatethn}
N -560 180 -480 180 {lab=gatethn}
N -480 180 -440 180 {lab=gatethn}
N 560 150 560 180 {lab=gatethp}
N 480 180 560 180 {lab=gatethp}
N 440 180 480 180 {lab=gatethp}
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
C {devices/ipin.sym} -800 -560 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -800 -530 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -800 -500 0 0 {name=p3 lab=thp}
C {devices/ipin.sym} -800 -470 0 0 {name=p4 lab=thn}
C {devices/ipin.sym} -800 -440 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -740 -410 0 0 {name=p6 lab=dec}
C {devices/opin.sym} -740 -380 0 0 {name=p7 lab=decb}
C {devices/iopin.sym} -800 -350 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -800 -320 0 1 {name=p9 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} -320 -180 0 0 {name=M1 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -300 -180 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -80 -180 0 1 {name=M3 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -180 0 1 {name=l20 lab=gatethn}
C {devices/lab_pin.sym} -100 -180 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -180 0 0 {name=M4 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -180 0 0 {name=l22 lab=gatethp}
C {devices/lab_pin.sym} 100 -180 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 1 {name=M2 L=1 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l25 lab=strobe}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -560 -240 0 0 {name=R1 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 -270 0 0 {name=l27 lab=outp}
C {devices/lab_pin.sym} -580 -240 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 -150 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 -120 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -240 0 1 {name=R2 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -270 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -150 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -560 120 0 0 {name=R3 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -560 90 0 0 {name=l33 lab=thn}
C {devices/lab_pin.sym} -580 120 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -480 210 0 0 {name=C3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -480 240 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -440 180 0 1 {name=l36 lab=gatethn}
C {sky130_fd_pr/res_high_po.sym} 560 120 0 1 {name=R4 W=1 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 90 0 1 {name=l37 lab=thp}
C {devices/lab_pin.sym} 580 120 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 210 0 0 {name=C4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 240 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 440 180 0 0 {name=l40 lab=gatethp}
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
C {devices/capa.sym} -300 350 0 0 {name=Cwire_gateoutp m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -300 320 0 0 {name=l76 lab=gateoutp}
C {devices/lab_pin.sym} -300 380 0 0 {name=l77 lab=vss}
C {devices/capa.sym} -200 350 0 0 {name=Cwire_gateoutn m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -200 320 0 0 {name=l78 lab=gateoutn}
C {devices/lab_pin.sym} -200 380 0 0 {name=l79 lab=vss}
C {devices/capa.sym} -100 350 0 0 {name=Cwire_gatethp m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -100 320 0 0 {name=l80 lab=gatethp}
C {devices/lab_pin.sym} -100 380 0 0 {name=l81 lab=vss}
C {devices/capa.sym} 0 350 0 0 {name=Cwire_gatethn m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 320 0 0 {name=l82 lab=gatethn}
C {devices/lab_pin.sym} 0 380 0 0 {name=l83 lab=vss}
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
C {devices/lab_pin.sym} -480 -180 0 1 {name=l103 lab=gateoutp}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l104 lab=gateoutn}
