v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense: 5 x 5 um, small against
the 1 pF output load} 40 -300 0 0 0.15 0.15 {}
T {switched: equal to sense} -450 -20 0 0 0.15 0.15 {}
T {switched: equal to sense} 330 40 0 0 0.15 0.15 {}
T {phi1 sets vbcm and vcm across the switched capacitors,
phi2 puts them between cmfb and the outputs} -560 -320 0 0 0.2 0.2 {}
T {gates: low vt on both sides, pass vcm and vbcm
at 1.6 V and -40 C, pmos l 0.35 to match the nmos charge} -560 330 0 0 0.15 0.15 {}
T {wire-load estimates: cmfb 10 fF, switched plates 3 fF} -560 420 0 0 0.2 0.2 {}
N -500 -200 -500 -190 {lab=vbcm}
N -420 -200 -420 -190 {lab=vbcm}
N -500 -200 -420 -200 {lab=vbcm}
N -500 -130 -500 -100 {lab=top_p}
N -420 -130 -420 -100 {lab=top_p}
N -500 -100 -420 -100 {lab=top_p}
N -420 -100 -300 -100 {lab=top_p}
N -300 -100 -200 -100 {lab=top_p}
N -200 -100 -120 -100 {lab=top_p}
N -300 -100 -300 -30 {lab=top_p}
N -200 -130 -200 -100 {lab=top_p}
N -120 -130 -120 -100 {lab=top_p}
N -200 -200 -200 -190 {lab=cmfb}
N -120 -200 -120 -190 {lab=cmfb}
N -200 -200 -120 -200 {lab=cmfb}
N -120 -200 0 -200 {lab=cmfb}
N 500 -200 500 -190 {lab=vbcm}
N 420 -200 420 -190 {lab=vbcm}
N 420 -200 500 -200 {lab=vbcm}
N 500 -130 500 -100 {lab=top_n}
N 420 -130 420 -100 {lab=top_n}
N 420 -100 500 -100 {lab=top_n}
N 300 -100 420 -100 {lab=top_n}
N 200 -100 300 -100 {lab=top_n}
N 120 -100 200 -100 {lab=top_n}
N 300 -100 300 -30 {lab=top_n}
N 200 -130 200 -100 {lab=top_n}
N 120 -130 120 -100 {lab=top_n}
N 200 -200 200 -190 {lab=cmfb}
N 120 -200 120 -190 {lab=cmfb}
N 120 -200 200 -200 {lab=cmfb}
N 0 -200 120 -200 {lab=cmfb}
N 0 -360 0 -200 {lab=cmfb}
N -80 -360 0 -360 {lab=cmfb}
N 0 -360 80 -360 {lab=cmfb}
N -80 -360 -80 -330 {lab=cmfb}
N 80 -360 80 -330 {lab=cmfb}
N -500 100 -500 130 {lab=bottom_p}
N -420 100 -420 130 {lab=bottom_p}
N -500 100 -420 100 {lab=bottom_p}
N -420 100 -300 100 {lab=bottom_p}
N -300 100 -200 100 {lab=bottom_p}
N -200 100 -120 100 {lab=bottom_p}
N -300 30 -300 100 {lab=bottom_p}
N -200 100 -200 130 {lab=bottom_p}
N -120 100 -120 130 {lab=bottom_p}
N -500 190 -500 200 {lab=vcm}
N -420 190 -420 200 {lab=vcm}
N -500 200 -420 200 {lab=vcm}
N -200 190 -200 200 {lab=outp}
N -120 190 -120 200 {lab=outp}
N -200 200 -120 200 {lab=outp}
N 500 100 500 130 {lab=bottom_n}
N 420 100 420 130 {lab=bottom_n}
N 420 100 500 100 {lab=bottom_n}
N 300 100 420 100 {lab=bottom_n}
N 200 100 300 100 {lab=bottom_n}
N 120 100 200 100 {lab=bottom_n}
N 300 30 300 100 {lab=bottom_n}
N 200 100 200 130 {lab=bottom_n}
N 120 100 120 130 {lab=bottom_n}
N 500 190 500 200 {lab=vcm}
N 420 190 420 200 {lab=vcm}
N 420 200 500 200 {lab=vcm}
N 200 190 200 200 {lab=outn}
N 120 190 120 200 {lab=outn}
N 120 200 200 200 {lab=outn}
C {devices/ipin.sym} -800 -400 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -800 -370 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -800 -340 0 0 {name=p3 lab=vcm}
C {devices/ipin.sym} -800 -310 0 0 {name=p4 lab=vbcm}
C {devices/opin.sym} -740 -280 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -800 -250 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} -800 -220 0 0 {name=p7 lab=phi1b}
C {devices/ipin.sym} -800 -190 0 0 {name=p8 lab=phi2}
C {devices/ipin.sym} -800 -160 0 0 {name=p9 lab=phi2b}
C {devices/iopin.sym} -800 -130 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -800 -100 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l1 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -300 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 -270 0 1 {name=l2 lab=outn}
C {devices/lab_pin.sym} 0 -360 0 1 {name=l3 lab=cmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -100 0 0 {name=l4 lab=top_p}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l5 lab=top_n}
C {devices/lab_pin.sym} -300 100 0 0 {name=l6 lab=bottom_p}
C {devices/lab_pin.sym} 300 100 0 1 {name=l7 lab=bottom_n}
C {devices/lab_pin.sym} -500 -200 0 0 {name=l8 lab=vbcm}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l9 lab=vbcm}
C {devices/lab_pin.sym} -500 200 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 500 200 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} -120 200 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} 120 200 0 0 {name=l13 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -520 -160 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -540 -160 0 0 {name=l14 lab=phi1}
C {devices/lab_pin.sym} -500 -160 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -160 0 1 {name=MP1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -160 0 1 {name=l16 lab=phi1b}
C {devices/lab_pin.sym} -420 -160 0 0 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 -160 0 0 {name=MN5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -240 -160 0 0 {name=l18 lab=phi2}
C {devices/lab_pin.sym} -200 -160 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -160 0 1 {name=MP5 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -160 0 1 {name=l20 lab=phi2b}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -160 0 1 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l22 lab=phi1}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l24 lab=phi1b}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -160 0 1 {name=MN6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l26 lab=phi2}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -160 0 0 {name=MP6 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l28 lab=phi2b}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -520 160 0 0 {name=MN3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -540 160 0 0 {name=l30 lab=phi1}
C {devices/lab_pin.sym} -500 160 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 160 0 1 {name=MP3 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 160 0 1 {name=l32 lab=phi1b}
C {devices/lab_pin.sym} -420 160 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -220 160 0 0 {name=MN7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -240 160 0 0 {name=l34 lab=phi2}
C {devices/lab_pin.sym} -200 160 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 160 0 1 {name=MP7 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 160 0 1 {name=l36 lab=phi2b}
C {devices/lab_pin.sym} -120 160 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 160 0 1 {name=MN4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 160 0 1 {name=l38 lab=phi1}
C {devices/lab_pin.sym} 500 160 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 0 0 {name=MP4 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 160 0 0 {name=l40 lab=phi1b}
C {devices/lab_pin.sym} 420 160 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 160 0 1 {name=MN8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 160 0 1 {name=l42 lab=phi2}
C {devices/lab_pin.sym} 200 160 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 160 0 0 {name=MP8 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 160 0 0 {name=l44 lab=phi2b}
C {devices/lab_pin.sym} 120 160 0 1 {name=l45 lab=vdd}
C {devices/capa.sym} -300 500 0 0 {name=Cwire_cmfb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -300 470 0 0 {name=l46 lab=cmfb}
C {devices/lab_pin.sym} -300 530 0 0 {name=l47 lab=vss}
C {devices/capa.sym} -200 500 0 0 {name=Cwire_top_p m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -200 470 0 0 {name=l48 lab=top_p}
C {devices/lab_pin.sym} -200 530 0 0 {name=l49 lab=vss}
C {devices/capa.sym} -100 500 0 0 {name=Cwire_top_n m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -100 470 0 0 {name=l50 lab=top_n}
C {devices/lab_pin.sym} -100 530 0 0 {name=l51 lab=vss}
C {devices/capa.sym} 0 500 0 0 {name=Cwire_bottom_p m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 470 0 0 {name=l52 lab=bottom_p}
C {devices/lab_pin.sym} 0 530 0 0 {name=l53 lab=vss}
C {devices/capa.sym} 100 500 0 0 {name=Cwire_bottom_n m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 470 0 0 {name=l54 lab=bottom_n}
C {devices/lab_pin.sym} 100 530 0 0 {name=l55 lab=vss}
