v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {palmac_array: signed two-bit sampling units, bottom-plate gates, summing and reset switches} -1100 -1120 0 0 0.4 0.4 {}
T {each vector instance [0:7] is one device per input, never m=} -1100 -1070 0 0 0.25 0.25 {}
T {p side, one unit} -420 -900 0 0 0.3 0.3 {}
T {p side, two units} -420 -520 0 0 0.3 0.3 {}
T {n side, two units} -420 80 0 0 0.3 0.3 {}
T {n side, one unit} -420 480 0 0 0.3 0.3 {}
T {gates 1/1.5 um, lvt p at L 0.35: tau under 2.6 ns at ss_cold from 0.65 to 0.95 V;
pfet_01v8 and the nfet both conduct poorly near 0.9 V at ss, 1.6 V, -40 C} -420 -630 0 0 0.2 0.2 {}
T {gates 2/3 um: twice the one-unit gates, same tau on two units} -420 -230 0 0 0.2 0.2 {}
T {gates 2/3 um: twice the one-unit gates, same tau on two units} -420 370 0 0 0.2 0.2 {}
T {gates 1/1.5 um, lvt p at L 0.35: tau under 2.6 ns at ss_cold} -420 770 0 0 0.2 0.2 {}
T {unit 7 x 7 um, 102 fF; weight 1 of Cf = 7 units} 620 -960 0 0 0.2 0.2 {}
T {two units 7 x 7 um, weight 2} 620 -560 0 0 0.2 0.2 {}
T {two units 7 x 7 um, weight 2} 620 70 0 0 0.2 0.2 {}
T {unit 7 x 7 um, weight 1} 620 460 0 0 0.2 0.2 {}
T {sample switch 20 um: 0.77 kohm at ss_cold against 2.5 pF
(10 um left 150 ppm); opens at vcm, so its charge is common mode} 1300 -620 0 0 0.2 0.2 {}
T {transfer gate 30/0.15 n, 30/0.35 lvt p: at ss_cold the nfet
rises steeply as x climbs from vcm to vcm + 0.1 V and the pfet holds the pair
there; 30 um settles 1.5 ns sooner than 20 um, a 40 um pfet made the output creep} 1300 -580 0 0 0.2 0.2 {}
T {feedback Cf = 7 units, top plates on x_p} 1620 -200 0 0 0.2 0.2 {}
T {reset T-switch: the middle node sits at vcm while rst is low,
so the open reset couples nothing from out to x} 1960 -440 0 0 0.2 0.2 {}
T {gates 36/24 um: about 0.8 kohm near vcm at ss_cold, where rst is high for 11 ns;
above vcm the outer nfet's source rides on the middle node and the pfets carry
the output down (24/8 um left 0.6 % of the last output)} 1960 -90 0 0 0.2 0.2 {}
T {tie 2 um: about 8 kohm at ss_cold,
near 1 ns on the middle node} 2480 -190 0 0 0.2 0.2 {}
N -380 -760 -380 -730 {}
N -180 -760 -180 -730 {}
N -40 -760 -40 -730 {}
N 160 -760 160 -730 {}
N 300 -760 300 -730 {}
N 500 -760 500 -730 {}
N -380 -760 -180 -760 {}
N -180 -760 -40 -760 {}
N -40 -760 160 -760 {}
N 160 -760 300 -760 {}
N 300 -760 500 -760 {}
N 500 -760 700 -760 {}
N -380 -670 -380 -640 {}
N -180 -670 -180 -640 {}
N -380 -640 -180 -640 {}
N -40 -670 -40 -640 {}
N 160 -670 160 -640 {}
N -40 -640 160 -640 {}
N 300 -670 300 -640 {}
N 500 -670 500 -640 {}
N 300 -640 500 -640 {}
N 700 -790 700 -760 {}
N 700 -880 700 -850 {}
N 700 -880 1100 -880 {}
N -380 -360 -380 -330 {}
N -180 -360 -180 -330 {}
N -40 -360 -40 -330 {}
N 160 -360 160 -330 {}
N 300 -360 300 -330 {}
N 500 -360 500 -330 {}
N -380 -360 -180 -360 {}
N -180 -360 -40 -360 {}
N -40 -360 160 -360 {}
N 160 -360 300 -360 {}
N 300 -360 500 -360 {}
N 500 -360 700 -360 {}
N 700 -360 820 -360 {}
N -380 -270 -380 -240 {}
N -180 -270 -180 -240 {}
N -380 -240 -180 -240 {}
N -40 -270 -40 -240 {}
N 160 -270 160 -240 {}
N -40 -240 160 -240 {}
N 300 -270 300 -240 {}
N 500 -270 500 -240 {}
N 300 -240 500 -240 {}
N 700 -390 700 -360 {}
N 820 -390 820 -360 {}
N 700 -480 700 -450 {}
N 820 -480 820 -450 {}
N 700 -480 820 -480 {}
N 820 -480 1100 -480 {}
N 1100 -880 1100 -480 {}
N 1100 -480 1400 -480 {}
N 1400 -480 1500 -480 {}
N 1500 -480 1620 -480 {}
N 1400 -480 1400 -450 {}
N 1620 -480 1620 -450 {}
N 1620 -390 1620 -360 {}
N 1620 -360 1720 -360 {}
N 1720 -360 1800 -360 {}
N 1620 -480 1720 -480 {}
N 1720 -480 1720 -450 {}
N 1720 -390 1720 -360 {}
N 1800 -360 2020 -360 {}
N 2020 -360 2220 -360 {}
N 2220 -360 2300 -360 {}
N 1800 -360 1800 -330 {}
N 2020 -360 2020 -330 {}
N 2220 -360 2220 -330 {}
N 1800 -270 1800 -120 {}
N 2020 -270 2020 -240 {}
N 2220 -270 2220 -240 {}
N 2020 -240 2220 -240 {}
N 2220 -240 2420 -240 {}
N 2020 -240 2020 -210 {}
N 2220 -240 2220 -210 {}
N 2420 -240 2420 -210 {}
N 2020 -150 2020 -120 {}
N 2220 -150 2220 -120 {}
N 1800 -120 2020 -120 {}
N 2020 -120 2220 -120 {}
N 2220 -120 2300 -120 {}
N -380 240 -380 270 {}
N -180 240 -180 270 {}
N -40 240 -40 270 {}
N 160 240 160 270 {}
N 300 240 300 270 {}
N 500 240 500 270 {}
N -380 240 -180 240 {}
N -180 240 -40 240 {}
N -40 240 160 240 {}
N 160 240 300 240 {}
N 300 240 500 240 {}
N 500 240 700 240 {}
N 700 240 820 240 {}
N -380 330 -380 360 {}
N -180 330 -180 360 {}
N -380 360 -180 360 {}
N -40 330 -40 360 {}
N 160 330 160 360 {}
N -40 360 160 360 {}
N 300 330 300 360 {}
N 500 330 500 360 {}
N 300 360 500 360 {}
N 700 210 700 240 {}
N 820 210 820 240 {}
N 700 120 700 150 {}
N 820 120 820 150 {}
N 700 120 820 120 {}
N 820 120 1100 120 {}
N -380 640 -380 670 {}
N -180 640 -180 670 {}
N -40 640 -40 670 {}
N 160 640 160 670 {}
N 300 640 300 670 {}
N 500 640 500 670 {}
N -380 640 -180 640 {}
N -180 640 -40 640 {}
N -40 640 160 640 {}
N 160 640 300 640 {}
N 300 640 500 640 {}
N 500 640 700 640 {}
N -380 730 -380 760 {}
N -180 730 -180 760 {}
N -380 760 -180 760 {}
N -40 730 -40 760 {}
N 160 730 160 760 {}
N -40 760 160 760 {}
N 300 730 300 760 {}
N 500 730 500 760 {}
N 300 760 500 760 {}
N 700 610 700 640 {}
N 700 520 700 550 {}
N 700 520 1100 520 {}
N 1100 120 1100 520 {}
N 1100 120 1400 120 {}
N 1400 120 1500 120 {}
N 1500 120 1620 120 {}
N 1400 120 1400 150 {}
N 1620 120 1620 150 {}
N 1620 210 1620 240 {}
N 1620 240 1720 240 {}
N 1720 240 1800 240 {}
N 1620 120 1720 120 {}
N 1720 120 1720 150 {}
N 1720 210 1720 240 {}
N 1800 240 2020 240 {}
N 2020 240 2220 240 {}
N 2220 240 2300 240 {}
N 1800 240 1800 270 {}
N 2020 240 2020 270 {}
N 2220 240 2220 270 {}
N 1800 330 1800 480 {}
N 2020 330 2020 360 {}
N 2220 330 2220 360 {}
N 2020 360 2220 360 {}
N 2220 360 2420 360 {}
N 2020 360 2020 390 {}
N 2220 360 2220 390 {}
N 2420 360 2420 390 {}
N 2020 450 2020 480 {}
N 2220 450 2220 480 {}
N 1800 480 2020 480 {}
N 2020 480 2220 480 {}
N 2220 480 2300 480 {}
C {devices/ipin.sym} -1100 -960 0 0 {name=p1 lab=vcm}
C {devices/iopin.sym} -1100 -920 0 0 {name=p2 lab=x_p}
C {devices/iopin.sym} -1100 -880 0 0 {name=p3 lab=x_n}
C {devices/iopin.sym} -1100 -840 0 0 {name=p4 lab=outp}
C {devices/iopin.sym} -1100 -800 0 0 {name=p5 lab=outn}
C {devices/ipin.sym} -1100 -760 0 0 {name=p6 lab=phi1e}
C {devices/ipin.sym} -1100 -720 0 0 {name=p7 lab=phi2e}
C {devices/ipin.sym} -1100 -520 0 0 {name=p26 lab=phi2eb}
C {devices/ipin.sym} -1100 -680 0 0 {name=p8 lab=rst}
C {devices/ipin.sym} -1100 -640 0 0 {name=p9 lab=rstb}
C {devices/ipin.sym} -1100 -600 0 0 {name=p10 lab=inp[0:7]}
C {devices/ipin.sym} -1100 -560 0 0 {name=p11 lab=inn[0:7]}
C {devices/ipin.sym} -1100 -480 0 0 {name=p12 lab=thru0[0:7]}
C {devices/ipin.sym} -1100 -440 0 0 {name=p13 lab=thru0b[0:7]}
C {devices/ipin.sym} -1100 -400 0 0 {name=p14 lab=cross0[0:7]}
C {devices/ipin.sym} -1100 -360 0 0 {name=p15 lab=cross0b[0:7]}
C {devices/ipin.sym} -1100 -320 0 0 {name=p16 lab=park0[0:7]}
C {devices/ipin.sym} -1100 -280 0 0 {name=p17 lab=park0b[0:7]}
C {devices/ipin.sym} -1100 -200 0 0 {name=p18 lab=thru1[0:7]}
C {devices/ipin.sym} -1100 -160 0 0 {name=p19 lab=thru1b[0:7]}
C {devices/ipin.sym} -1100 -120 0 0 {name=p20 lab=cross1[0:7]}
C {devices/ipin.sym} -1100 -80 0 0 {name=p21 lab=cross1b[0:7]}
C {devices/ipin.sym} -1100 -40 0 0 {name=p22 lab=park1[0:7]}
C {devices/ipin.sym} -1100 0 0 0 {name=p23 lab=park1b[0:7]}
C {devices/lab_pin.sym} -380 -760 0 0 {name=l30 lab=bot_p1[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -700 0 0 {name=Mthru_p1n[0:7] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -700 2 1 {name=Mthru_p1p[0:7] L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l31 lab=thru0[0:7]}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l32 lab=thru0b[0:7]}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -180 -700 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -380 -640 0 0 {name=l35 lab=inp[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -700 0 0 {name=Mcross_p1n[0:7] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -700 2 1 {name=Mcross_p1p[0:7] L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -700 0 0 {name=l36 lab=cross0[0:7]}
C {devices/lab_pin.sym} 120 -700 0 0 {name=l37 lab=cross0b[0:7]}
C {devices/lab_pin.sym} -40 -700 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 160 -700 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -40 -640 0 0 {name=l40 lab=inn[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -700 0 0 {name=Mpark_p1n[0:7] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -700 2 1 {name=Mpark_p1p[0:7] L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -700 0 0 {name=l41 lab=park0[0:7]}
C {devices/lab_pin.sym} 460 -700 0 0 {name=l42 lab=park0b[0:7]}
C {devices/lab_pin.sym} 300 -700 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 500 -700 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 300 -640 0 0 {name=l45 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -820 0 0 {name=Cp1[0:7] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 -360 0 0 {name=l50 lab=bot_p2[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -300 0 0 {name=Mthru_p2n[0:7] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 2 1 {name=Mthru_p2p[0:7] L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l51 lab=thru1[0:7]}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l52 lab=thru1b[0:7]}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} -380 -240 0 0 {name=l55 lab=inp[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 -300 0 0 {name=Mcross_p2n[0:7] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -300 2 1 {name=Mcross_p2p[0:7] L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l56 lab=cross1[0:7]}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l57 lab=cross1b[0:7]}
C {devices/lab_pin.sym} -40 -300 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -40 -240 0 0 {name=l60 lab=inn[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -300 0 0 {name=Mpark_p2n[0:7] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 2 1 {name=Mpark_p2p[0:7] L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l61 lab=park1[0:7]}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l62 lab=park1b[0:7]}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l65 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -420 0 0 {name=Cp2a[0:7] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -420 0 0 {name=Cp2b[0:7] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -880 0 1 {name=l70 lab=sp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -420 0 0 {name=Msample_p L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 -420 0 0 {name=l71 lab=phi1e}
C {devices/lab_pin.sym} 1400 -420 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1400 -390 0 0 {name=l73 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -420 0 0 {name=Mtransfer_p L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -420 0 0 {name=l74 lab=phi2e}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -420 2 1 {name=Mtransfer_pp L=0.35 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l76 lab=phi2eb}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=Cfp[0:6] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=Mreset_pxn L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l77 lab=rst}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 2 1 {name=Mreset_pxp L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l79 lab=rstb}
C {devices/lab_pin.sym} 2220 -300 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -180 0 0 {name=Mreset_pon L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l150 lab=rst}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -180 2 1 {name=Mreset_pop L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l152 lab=rstb}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -180 0 0 {name=Mtie_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 -180 0 0 {name=l154 lab=rstb}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2420 -150 0 0 {name=l156 lab=vcm}
C {devices/lab_pin.sym} 2420 -240 0 1 {name=l157 lab=tee_p}
C {devices/lab_pin.sym} 2300 -360 0 1 {name=l81 lab=x_p}
C {devices/lab_pin.sym} 2300 -120 0 1 {name=l83 lab=outp}
C {devices/lab_pin.sym} -380 240 0 0 {name=l90 lab=bot_n2[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 300 0 0 {name=Mthru_n2n[0:7] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 300 2 1 {name=Mthru_n2p[0:7] L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 300 0 0 {name=l91 lab=thru1[0:7]}
C {devices/lab_pin.sym} -220 300 0 0 {name=l92 lab=thru1b[0:7]}
C {devices/lab_pin.sym} -380 300 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} -180 300 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} -380 360 0 0 {name=l95 lab=inn[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 300 0 0 {name=Mcross_n2n[0:7] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 300 2 1 {name=Mcross_n2p[0:7] L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 300 0 0 {name=l96 lab=cross1[0:7]}
C {devices/lab_pin.sym} 120 300 0 0 {name=l97 lab=cross1b[0:7]}
C {devices/lab_pin.sym} -40 300 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 160 300 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -40 360 0 0 {name=l100 lab=inp[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 300 0 0 {name=Mpark_n2n[0:7] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 300 2 1 {name=Mpark_n2p[0:7] L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 300 0 0 {name=l101 lab=park1[0:7]}
C {devices/lab_pin.sym} 460 300 0 0 {name=l102 lab=park1b[0:7]}
C {devices/lab_pin.sym} 300 300 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 500 300 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 300 360 0 0 {name=l105 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 180 0 0 {name=Cn2a[0:7] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 180 0 0 {name=Cn2b[0:7] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -380 640 0 0 {name=l110 lab=bot_n1[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 700 0 0 {name=Mthru_n1n[0:7] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 700 2 1 {name=Mthru_n1p[0:7] L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 700 0 0 {name=l111 lab=thru0[0:7]}
C {devices/lab_pin.sym} -220 700 0 0 {name=l112 lab=thru0b[0:7]}
C {devices/lab_pin.sym} -380 700 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} -180 700 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} -380 760 0 0 {name=l115 lab=inn[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -60 700 0 0 {name=Mcross_n1n[0:7] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 700 2 1 {name=Mcross_n1p[0:7] L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 700 0 0 {name=l116 lab=cross0[0:7]}
C {devices/lab_pin.sym} 120 700 0 0 {name=l117 lab=cross0b[0:7]}
C {devices/lab_pin.sym} -40 700 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 160 700 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} -40 760 0 0 {name=l120 lab=inp[0:7]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 700 0 0 {name=Mpark_n1n[0:7] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 700 2 1 {name=Mpark_n1p[0:7] L=0.35 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 700 0 0 {name=l121 lab=park0[0:7]}
C {devices/lab_pin.sym} 460 700 0 0 {name=l122 lab=park0b[0:7]}
C {devices/lab_pin.sym} 300 700 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 500 700 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 300 760 0 0 {name=l125 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 580 0 0 {name=Cn1[0:7] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l130 lab=sn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 180 0 0 {name=Msample_n L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 180 0 0 {name=l131 lab=phi1e}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1400 210 0 0 {name=l133 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 180 0 0 {name=Mtransfer_n L=0.15 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 180 0 0 {name=l134 lab=phi2e}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 180 2 1 {name=Mtransfer_np L=0.35 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 180 0 0 {name=l136 lab=phi2eb}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=Cfn[0:6] model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=Mreset_nxn L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l137 lab=rst}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 2 1 {name=Mreset_nxp L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l139 lab=rstb}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 420 0 0 {name=Mreset_non L=0.15 W=36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 420 0 0 {name=l170 lab=rst}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 420 2 1 {name=Mreset_nop L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 420 0 0 {name=l172 lab=rstb}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l173 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 420 0 0 {name=Mtie_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l174 lab=rstb}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l176 lab=vcm}
C {devices/lab_pin.sym} 2420 360 0 1 {name=l177 lab=tee_n}
C {devices/lab_pin.sym} 2300 240 0 1 {name=l141 lab=x_n}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l143 lab=outn}
C {devices/iopin.sym} -1100 960 0 0 {name=p24 lab=vdd}
C {devices/iopin.sym} -1100 1000 0 0 {name=p25 lab=vss}
