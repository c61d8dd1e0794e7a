v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode, nmos input} -180 -560 0 0 0.4 0.4 {}
T {input pair: W L 60 um2 for 1 mV sigma} 380 -220 0 0 0.2 0.2 {}
T {tail: 20x the bias diode} 520 60 0 0 0.2 0.2 {}
T {top sources: standard vt at L 1 for output resistance} 240 -420 0 0 0.2 0.2 {}
T {as M4} 860 -420 0 0 0.2 0.2 {}
T {pmos cascodes: standard vt for output resistance} 240 -290 0 0 0.2 0.2 {}
T {as M6} 860 -290 0 0 0.2 0.2 {}
T {nmos cascodes: short L, they need only keep the sinks in saturation} 240 -130 0 0 0.2 0.2 {}
T {as M8} 860 -130 0 0 0.2 0.2 {}
T {fixed half of the sinks} 160 60 0 0 0.2 0.2 {}
T {steered half, nominal gate vbcm} -200 60 0 0 0.2 0.2 {}
T {as M10} 940 60 0 0 0.2 0.2 {}
T {as M12} 1220 60 0 0 0.2 0.2 {}
T {wire-load estimates: outputs 20 fF to the array and comparator, folding nodes 8 fF,
cmfb line 10 fF, tail 5 fF, sinks 4 fF} -180 120 0 0 0.2 0.2 {}
N -100 -440 220 -440 {lab=vdd}
N 220 -440 980 -440 {lab=vdd}
N 980 -440 1300 -440 {lab=vdd}
N -180 40 -150 40 {lab=vss}
N -150 40 -80 40 {lab=vss}
N -80 40 40 40 {lab=vss}
N 40 40 220 40 {lab=vss}
N 220 40 600 40 {lab=vss}
N 600 40 660 40 {lab=vss}
N 660 40 980 40 {lab=vss}
N 980 40 1160 40 {lab=vss}
N 1160 40 1280 40 {lab=vss}
N 1280 40 1380 40 {lab=vss}
N 220 -440 220 -410 {lab=vdd}
N 150 -380 180 -380 {lab=vbp}
N 220 -380 250 -380 {lab=vdd}
N 220 -350 220 -320 {lab=fold_p}
N 220 -320 220 -290 {lab=fold_p}
N 220 -320 300 -320 {lab=fold_p}
N 300 -320 480 -320 {lab=fold_p}
N 480 -320 480 -150 {lab=fold_p}
N 150 -260 180 -260 {lab=vbcp}
N 220 -260 250 -260 {lab=vdd}
N 220 -230 220 -200 {lab=outp}
N 220 -200 220 -170 {lab=outp}
N 220 -200 300 -200 {lab=outp}
N 300 -200 340 -200 {lab=outp}
N 150 -140 180 -140 {lab=vbcn}
N 220 -140 250 -140 {lab=vss}
N 220 -110 220 -50 {lab=sink_p}
N -80 -50 40 -50 {lab=sink_p}
N 40 -50 220 -50 {lab=sink_p}
N 40 10 40 40 {lab=vss}
N 150 -20 180 -20 {lab=vbn}
N 220 -20 250 -20 {lab=vss}
N 220 10 220 40 {lab=vss}
N -180 -20 -150 -20 {lab=cmfb}
N -150 -20 -120 -20 {lab=cmfb}
N -80 -20 -50 -20 {lab=vss}
N -80 10 -80 40 {lab=vss}
N 400 -120 440 -120 {lab=x_p}
N 480 -120 510 -120 {lab=vss}
N 760 -120 800 -120 {lab=x_n}
N 690 -120 720 -120 {lab=vss}
N 480 -90 480 -60 {lab=tail}
N 480 -60 600 -60 {lab=tail}
N 600 -60 660 -60 {lab=tail}
N 660 -60 720 -60 {lab=tail}
N 720 -90 720 -60 {lab=tail}
N 600 -60 600 -50 {lab=tail}
N 660 0 660 40 {lab=vss}
N 530 -20 560 -20 {lab=vbn}
N 600 -20 630 -20 {lab=vss}
N 600 10 600 40 {lab=vss}
N 980 -440 980 -410 {lab=vdd}
N 1020 -380 1050 -380 {lab=vbp}
N 950 -380 980 -380 {lab=vdd}
N 980 -350 980 -320 {lab=fold_n}
N 980 -320 980 -290 {lab=fold_n}
N 900 -320 980 -320 {lab=fold_n}
N 720 -320 900 -320 {lab=fold_n}
N 720 -320 720 -150 {lab=fold_n}
N 1020 -260 1050 -260 {lab=vbcp}
N 950 -260 980 -260 {lab=vdd}
N 980 -230 980 -200 {lab=outn}
N 980 -200 980 -170 {lab=outn}
N 900 -200 980 -200 {lab=outn}
N 860 -200 900 -200 {lab=outn}
N 1020 -140 1050 -140 {lab=vbcn}
N 950 -140 980 -140 {lab=vss}
N 980 -110 980 -50 {lab=sink_n}
N 980 -50 1160 -50 {lab=sink_n}
N 1160 -50 1280 -50 {lab=sink_n}
N 1160 10 1160 40 {lab=vss}
N 1020 -20 1050 -20 {lab=vbn}
N 950 -20 980 -20 {lab=vss}
N 980 10 980 40 {lab=vss}
N 1320 -20 1350 -20 {lab=cmfb}
N 1250 -20 1280 -20 {lab=vss}
N 1280 10 1280 40 {lab=vss}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l35 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 800 -120 2 0 {name=l36 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 340 -200 2 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l39 sig_type=std_logic lab=cmfb}
C {devices/ipin.sym} -300 -460 0 0 {name=p1 lab=x_p}
C {devices/ipin.sym} -300 -430 0 0 {name=p2 lab=x_n}
C {devices/opin.sym} -300 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -370 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -340 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -300 -310 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=vbcn}
C {devices/ipin.sym} -300 -250 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -300 -220 0 0 {name=p9 lab=vbcp}
C {devices/iopin.sym} -300 -190 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -160 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} -100 -440 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=M4 L=1 W=120 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -380 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 250 -380 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 300 -290 0 0 {name=Cwire_fold_p m=1 value=8f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 -260 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M6 L=0.5 W=60 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -260 0 0 {name=l6 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 250 -260 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 300 -170 0 0 {name=Cwire_outp m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 -140 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M8 L=0.5 W=30 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -140 0 0 {name=l9 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 250 -140 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 40 -20 0 0 {name=Cwire_sink_p m=1 value=4f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M10 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -20 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 250 -20 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -20 0 0 {name=M12 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} -150 10 0 0 {name=Cwire_cmfb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -50 -20 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -120 0 0 {name=M1 L=0.5 W=120 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 510 -120 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -120 0 1 {name=M2 L=0.5 W=120 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 690 -120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 -30 0 0 {name=Cwire_tail m=1 value=5f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 580 -20 0 0 {name=M3 L=1 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 -20 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 630 -20 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -380 0 1 {name=M5 L=1 W=120 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -380 2 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 950 -380 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 900 -290 0 0 {name=Cwire_fold_n m=1 value=8f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 1 {name=M7 L=0.5 W=60 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -260 2 0 {name=l21 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 950 -260 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 900 -170 0 0 {name=Cwire_outn m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 1 {name=M9 L=0.5 W=30 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -140 2 0 {name=l24 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 950 -140 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 -20 0 0 {name=Cwire_sink_n m=1 value=4f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 1 {name=M11 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -20 2 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 950 -20 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 1 {name=M13 L=1 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -20 2 0 {name=l28 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1250 -20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -320 2 0 {name=l30 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l31 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 600 -60 3 0 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l33 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 1280 -50 2 0 {name=l34 sig_type=std_logic lab=sink_n}
