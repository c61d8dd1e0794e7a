v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sgn inverter: minimum gate, 15 fF of load} -80 180 0 0 0.25 0.25 {}
T {thru gates, bit 1 and bit 0: nand3 of phi1, w and sgnb} 160 -470 0 0 0.3 0.3 {}
T {pull-ups 0.84 um, stack 0.84 um: edges well inside the 1 ns phase gap} 160 -440 0 0 0.2 0.2 {}
T {output inverter 0.84/0.42: gate lines are in palmac_array} 600 180 0 0 0.2 0.2 {}
T {cross gates, bit 1 and bit 0: nand3 of phi1, w and sgn} 860 -470 0 0 0.3 0.3 {}
T {pull-ups 0.84 um, stack 0.84 um, as the thru gates} 860 -440 0 0 0.2 0.2 {}
T {output inverter 0.84/0.42} 1300 180 0 0 0.2 0.2 {}
T {park gates, bit 1 and bit 0: nand2 of phi2b and w} 1560 -470 0 0 0.3 0.3 {}
T {park is high in phase 2 and whenever the bit is off} 1560 -440 0 0 0.2 0.2 {}
T {output inverter 0.84/0.42} 1840 180 0 0 0.2 0.2 {}
T {wire-load estimates: 2 fF on each inner node} -80 300 0 0 0.2 0.2 {}
N -100 -380 2000 -380 {lab=vdd}
N -100 380 2000 380 {lab=vss}
N 20 -380 20 -310 {lab=vdd}
N 20 -250 20 70 {lab=sgnb}
N 20 130 20 380 {lab=vss}
N -20 -280 -20 100 {lab=sgn}
N -80 -90 -20 -90 {lab=sgn}
N 20 -90 80 -90 {lab=sgnb}
N 20 -280 50 -280 {lab=vdd}
N 20 100 50 100 {lab=vss}
N 80 280 80 380 {lab=vss}
N 220 -380 220 -310 {lab=vdd}
N 380 -380 380 -310 {lab=vdd}
N 540 -380 540 -310 {lab=vdd}
N 220 -250 220 -220 {}
N 380 -250 380 -220 {}
N 540 -250 540 -220 {}
N 220 -220 540 -220 {}
N 540 -220 600 -220 {}
N 600 -220 660 -220 {}
N 220 -280 250 -280 {lab=vdd}
N 380 -280 410 -280 {lab=vdd}
N 540 -280 570 -280 {lab=vdd}
N 150 -280 180 -280 {}
N 310 -280 340 -280 {}
N 470 -280 500 -280 {}
N 540 -220 540 -170 {}
N 540 -110 540 -80 {}
N 540 -80 540 -50 {}
N 540 10 540 40 {}
N 540 40 540 70 {}
N 540 130 540 380 {lab=vss}
N 540 -140 570 -140 {lab=vss}
N 540 -20 570 -20 {lab=vss}
N 540 100 570 100 {lab=vss}
N 470 -140 500 -140 {}
N 470 -20 500 -20 {}
N 470 100 500 100 {}
N 660 -280 660 100 {}
N 700 -380 700 -310 {lab=vdd}
N 700 -250 700 70 {}
N 700 130 700 380 {lab=vss}
N 700 -60 760 -60 {}
N 700 -280 730 -280 {lab=vdd}
N 700 100 730 100 {lab=vss}
N 600 280 600 380 {lab=vss}
N 920 -380 920 -310 {lab=vdd}
N 1080 -380 1080 -310 {lab=vdd}
N 1240 -380 1240 -310 {lab=vdd}
N 920 -250 920 -220 {}
N 1080 -250 1080 -220 {}
N 1240 -250 1240 -220 {}
N 920 -220 1240 -220 {}
N 1240 -220 1300 -220 {}
N 1300 -220 1360 -220 {}
N 920 -280 950 -280 {lab=vdd}
N 1080 -280 1110 -280 {lab=vdd}
N 1240 -280 1270 -280 {lab=vdd}
N 850 -280 880 -280 {}
N 1010 -280 1040 -280 {}
N 1170 -280 1200 -280 {}
N 1240 -220 1240 -170 {}
N 1240 -110 1240 -80 {}
N 1240 -80 1240 -50 {}
N 1240 10 1240 40 {}
N 1240 40 1240 70 {}
N 1240 130 1240 380 {lab=vss}
N 1240 -140 1270 -140 {lab=vss}
N 1240 -20 1270 -20 {lab=vss}
N 1240 100 1270 100 {lab=vss}
N 1170 -140 1200 -140 {}
N 1170 -20 1200 -20 {}
N 1170 100 1200 100 {}
N 1360 -280 1360 100 {}
N 1400 -380 1400 -310 {lab=vdd}
N 1400 -250 1400 70 {}
N 1400 130 1400 380 {lab=vss}
N 1400 -60 1460 -60 {}
N 1400 -280 1430 -280 {lab=vdd}
N 1400 100 1430 100 {lab=vss}
N 1300 280 1300 380 {lab=vss}
N 1620 -380 1620 -310 {lab=vdd}
N 1780 -380 1780 -310 {lab=vdd}
N 1620 -250 1620 -220 {}
N 1780 -250 1780 -220 {}
N 1620 -220 1780 -220 {}
N 1780 -220 1840 -220 {}
N 1840 -220 1900 -220 {}
N 1620 -280 1650 -280 {lab=vdd}
N 1780 -280 1810 -280 {lab=vdd}
N 1550 -280 1580 -280 {}
N 1710 -280 1740 -280 {}
N 1780 -220 1780 -170 {}
N 1780 -110 1780 -80 {}
N 1780 -80 1780 -50 {}
N 1780 10 1780 380 {lab=vss}
N 1780 -140 1810 -140 {lab=vss}
N 1780 -20 1810 -20 {lab=vss}
N 1710 -140 1740 -140 {}
N 1710 -20 1740 -20 {}
N 1900 -280 1900 100 {}
N 1940 -380 1940 -310 {lab=vdd}
N 1940 -250 1940 70 {}
N 1940 130 1940 380 {lab=vss}
N 1940 -60 2000 -60 {}
N 1940 -280 1970 -280 {lab=vdd}
N 1940 100 1970 100 {lab=vss}
N 1840 280 1840 380 {lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=phi1}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=phi1b}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=phi2}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=phi2b}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=w0}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=w1}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=sgn}
C {devices/opin.sym} 2150 -300 0 0 {name=p8 lab=thru0}
C {devices/opin.sym} 2150 -260 0 0 {name=p9 lab=thru0b}
C {devices/opin.sym} 2150 -220 0 0 {name=p10 lab=cross0}
C {devices/opin.sym} 2150 -180 0 0 {name=p11 lab=cross0b}
C {devices/opin.sym} 2150 -140 0 0 {name=p12 lab=park0}
C {devices/opin.sym} 2150 -100 0 0 {name=p13 lab=park0b}
C {devices/opin.sym} 2150 -60 0 0 {name=p14 lab=thru1}
C {devices/opin.sym} 2150 -20 0 0 {name=p15 lab=thru1b}
C {devices/opin.sym} 2150 20 0 0 {name=p16 lab=cross1}
C {devices/opin.sym} 2150 60 0 0 {name=p17 lab=cross1b}
C {devices/opin.sym} 2150 100 0 0 {name=p18 lab=park1}
C {devices/opin.sym} 2150 140 0 0 {name=p19 lab=park1b}
C {devices/iopin.sym} -100 -380 0 1 {name=p20 lab=vdd}
C {devices/iopin.sym} -100 380 0 1 {name=p21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=Msgnb_p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Msgnb_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l1 lab=sgn}
C {devices/lab_pin.sym} 80 -90 0 1 {name=l2 lab=sgnb}
C {devices/lab_pin.sym} 50 -280 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 50 100 0 1 {name=l4 lab=vss}
C {devices/capa.sym} 80 250 0 0 {name=Cwire_sgnb m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 80 220 0 1 {name=l5 lab=sgnb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=Mthrub_p0[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 360 -280 0 0 {name=Mthrub_p1[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -280 0 0 {name=Mthrub_p2[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -140 0 0 {name=Mthrub_n1[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -20 0 0 {name=Mthrub_n2[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 100 0 0 {name=Mthrub_n3[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -280 0 0 {name=l6 lab=phi1}
C {devices/lab_pin.sym} 310 -280 0 0 {name=l7 lab=w1,w0}
C {devices/lab_pin.sym} 470 -280 0 0 {name=l8 lab=sgnb}
C {devices/lab_pin.sym} 470 -140 0 0 {name=l9 lab=phi1}
C {devices/lab_pin.sym} 470 -20 0 0 {name=l10 lab=w1,w0}
C {devices/lab_pin.sym} 470 100 0 0 {name=l11 lab=sgnb}
C {devices/lab_pin.sym} 250 -280 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 410 -280 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 570 -280 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 570 -140 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 570 -20 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 570 100 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l18 lab=thru_s1[1:0]}
C {devices/lab_pin.sym} 540 40 0 1 {name=l19 lab=thru_s2[1:0]}
C {devices/lab_pin.sym} 600 -220 3 1 {name=l20 lab=thru1b,thru0b}
C {sky130_fd_pr/pfet_01v8.sym} 680 -280 0 0 {name=Mthru_p[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=Mthru_n[1:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l21 lab=thru1,thru0}
C {devices/lab_pin.sym} 730 -280 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 730 100 0 1 {name=l23 lab=vss}
C {devices/capa.sym} 600 250 0 0 {name=Cwire_thrub[1:0] m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 220 0 1 {name=l24 lab=thru1b,thru0b}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 0 0 {name=Mcrossb_p0[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -280 0 0 {name=Mcrossb_p1[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -280 0 0 {name=Mcrossb_p2[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -140 0 0 {name=Mcrossb_n1[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -20 0 0 {name=Mcrossb_n2[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=Mcrossb_n3[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 850 -280 0 0 {name=l25 lab=phi1}
C {devices/lab_pin.sym} 1010 -280 0 0 {name=l26 lab=w1,w0}
C {devices/lab_pin.sym} 1170 -280 0 0 {name=l27 lab=sgn}
C {devices/lab_pin.sym} 1170 -140 0 0 {name=l28 lab=phi1}
C {devices/lab_pin.sym} 1170 -20 0 0 {name=l29 lab=w1,w0}
C {devices/lab_pin.sym} 1170 100 0 0 {name=l30 lab=sgn}
C {devices/lab_pin.sym} 950 -280 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1110 -280 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1270 -280 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1270 -140 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1270 -20 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1240 -80 0 1 {name=l37 lab=cross_s1[1:0]}
C {devices/lab_pin.sym} 1240 40 0 1 {name=l38 lab=cross_s2[1:0]}
C {devices/lab_pin.sym} 1300 -220 3 1 {name=l39 lab=cross1b,cross0b}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -280 0 0 {name=Mcross_p[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=Mcross_n[1:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l40 lab=cross1,cross0}
C {devices/lab_pin.sym} 1430 -280 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1430 100 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 1300 250 0 0 {name=Cwire_crossb[1:0] m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1300 220 0 1 {name=l43 lab=cross1b,cross0b}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=Mpark_p0[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -280 0 0 {name=Mpark_p1[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -140 0 0 {name=Mpark_n1[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -20 0 0 {name=Mpark_n2[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1550 -280 0 0 {name=l44 lab=phi2b}
C {devices/lab_pin.sym} 1710 -280 0 0 {name=l45 lab=w1,w0}
C {devices/lab_pin.sym} 1710 -140 0 0 {name=l46 lab=phi2b}
C {devices/lab_pin.sym} 1710 -20 0 0 {name=l47 lab=w1,w0}
C {devices/lab_pin.sym} 1650 -280 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1810 -280 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1810 -140 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1810 -20 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1780 -80 0 1 {name=l52 lab=park_s1[1:0]}
C {devices/lab_pin.sym} 1840 -220 3 1 {name=l53 lab=park1,park0}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -280 0 0 {name=Mparkb_p[1:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=Mparkb_n[1:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -60 0 1 {name=l54 lab=park1b,park0b}
C {devices/lab_pin.sym} 1970 -280 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1970 100 0 1 {name=l56 lab=vss}
C {devices/capa.sym} 1840 250 0 0 {name=Cwire_park[1:0] m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1840 220 0 1 {name=l57 lab=park1,park0}
