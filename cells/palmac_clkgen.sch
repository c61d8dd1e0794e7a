v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffers: one small gate on each bridge or bench line} 120 -160 0 0 0.2 0.2 {}
T {non-overlap core and early phases, bit 1 is phase 1 and bit 0 phase 2} 120 200 0 0 0.2 0.2 {}
T {nor core: each phase
waits for the other late phase} 40 500 0 0 0.15 0.15 {}
T {early driver: 0.1 pF
of switch gates} 560 500 0 0 0.15 0.15 {}
T {late phases, 1 ns after the early ones} 120 680 0 0 0.2 0.2 {}
T {late delay: 0.42 um driver into
35 kohm and 50 fF, l 0.5 receiver} 240 960 0 0 0.15 0.15 {}
T {late driver: 0.2 pF
of wdrv gates} 800 980 0 0 0.15 0.15 {}
T {gap feedback, taken from the loaded late outputs} 120 1180 0 0 0.2 0.2 {}
T {gap delay: 58 kohm and 50 fF,
at least 1 ns at ff_hot} 240 1460 0 0 0.15 0.15 {}
T {strobe, sequencer clock and reset window after phi1 rises} 120 1480 0 0 0.2 0.2 {}
T {3 ns to strobe} 180 1820 0 0 0.15 0.15 {}
T {7 ns more to seqclk} 520 1820 0 0 0.15 0.15 {}
T {10 ns more to the reset window} 860 1820 0 0 0.15 0.15 {}
T {a falling input is delayed, a rising one clears the node at once} 120 1510 0 0 0.15 0.15 {}
T {output gates: one gate load on strobe
and seqclk, 2/4 um for the two reset gates} 840 2230 0 0 0.15 0.15 {}
T {wire-load estimates: late phases 40 fF across the eight drivers,
early phases 20 fF to the summing switches, others 10 fF} 120 2740 0 0 0.2 0.2 {}
N 180 -50 180 50 {}
N 220 -20 220 20 {}
N 140 0 180 0 {}
N 220 0 280 0 {}
N 280 0 340 0 {}
N 340 -50 340 50 {}
N 380 -20 380 20 {}
N 380 0 440 0 {}
N 620 -50 620 50 {}
N 660 -20 660 20 {}
N 580 0 620 0 {}
N 660 0 720 0 {}
N 880 -50 880 50 {}
N 920 -20 920 20 {}
N 840 0 880 0 {}
N 920 0 980 0 {}
N 220 320 220 330 {}
N 220 390 220 400 {}
N 220 400 220 420 {}
N 220 400 300 400 {}
N 300 400 300 420 {}
N 300 400 360 400 {}
N 420 350 420 450 {}
N 460 380 460 420 {}
N 360 400 420 400 {}
N 460 400 520 400 {}
N 520 400 560 400 {}
N 560 350 560 450 {}
N 600 380 600 420 {}
N 600 400 680 400 {}
N 180 750 180 850 {}
N 220 780 220 820 {}
N 140 800 180 800 {}
N 220 800 300 800 {}
N 300 860 300 880 {}
N 300 880 360 880 {}
N 360 880 420 880 {}
N 460 830 460 930 {}
N 500 860 500 900 {}
N 420 880 460 880 {}
N 500 880 560 880 {}
N 560 880 600 880 {}
N 600 830 600 930 {}
N 640 860 640 900 {}
N 640 880 700 880 {}
N 700 880 740 880 {}
N 740 830 740 930 {}
N 780 860 780 900 {}
N 780 880 860 880 {}
N 560 880 560 1060 {}
N 560 1060 600 1060 {}
N 600 1010 600 1110 {}
N 640 1040 640 1080 {}
N 640 1060 760 1060 {}
N 180 1250 180 1350 {}
N 220 1280 220 1320 {}
N 140 1300 180 1300 {}
N 220 1300 300 1300 {}
N 300 1360 300 1380 {}
N 300 1380 360 1380 {}
N 360 1380 420 1380 {}
N 460 1330 460 1430 {}
N 500 1360 500 1400 {}
N 420 1380 460 1380 {}
N 500 1380 560 1380 {}
N 180 1590 180 1750 {}
N 120 1700 180 1700 {}
N 220 1680 220 1700 {}
N 220 1700 220 1720 {}
N 220 1700 280 1700 {}
N 280 1700 340 1700 {}
N 340 1650 340 1750 {}
N 380 1680 380 1720 {}
N 380 1700 440 1700 {}
N 440 1700 520 1700 {}
N 520 1590 520 1750 {}
N 560 1680 560 1700 {}
N 560 1700 560 1720 {}
N 560 1700 620 1700 {}
N 620 1700 680 1700 {}
N 680 1650 680 1750 {}
N 720 1680 720 1720 {}
N 720 1700 780 1700 {}
N 780 1700 860 1700 {}
N 860 1590 860 1750 {}
N 900 1680 900 1700 {}
N 900 1700 900 1720 {}
N 900 1700 960 1700 {}
N 960 1700 1020 1700 {}
N 1020 1650 1020 1750 {}
N 1060 1680 1060 1720 {}
N 1060 1700 1120 1700 {}
N 220 1980 220 1990 {}
N 220 2050 220 2060 {}
N 220 2120 220 2140 {}
N 220 2140 320 2140 {}
N 320 2140 420 2140 {}
N 420 2140 500 2140 {}
N 540 2090 540 2190 {}
N 580 2120 580 2160 {}
N 500 2140 540 2140 {}
N 580 2140 640 2140 {}
N 640 2140 680 2140 {}
N 680 2090 680 2190 {}
N 720 2120 720 2160 {}
N 720 2140 780 2140 {}
N 980 2090 980 2190 {}
N 1020 2120 1020 2160 {}
N 920 2140 980 2140 {}
N 1020 2140 1080 2140 {}
N 220 2380 220 2390 {}
N 220 2450 220 2460 {}
N 220 2520 220 2540 {}
N 220 2540 320 2540 {}
N 320 2540 420 2540 {}
N 420 2540 500 2540 {}
N 540 2490 540 2590 {}
N 580 2520 580 2560 {}
N 500 2540 540 2540 {}
N 580 2540 640 2540 {}
N 640 2540 680 2540 {}
N 680 2490 680 2590 {}
N 720 2520 720 2560 {}
N 720 2540 780 2540 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=cmp_en}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=rst_int}
C {devices/opin.sym} -240 90 0 0 {name=p4 lab=phi1e}
C {devices/opin.sym} -240 120 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} -240 150 0 0 {name=p6 lab=phi1b}
C {devices/opin.sym} -240 180 0 0 {name=p7 lab=phi2e}
C {devices/opin.sym} -240 210 0 0 {name=p8 lab=phi2}
C {devices/opin.sym} -240 240 0 0 {name=p9 lab=phi2b}
C {devices/opin.sym} -240 270 0 0 {name=p10 lab=strobe}
C {devices/opin.sym} -240 300 0 0 {name=p11 lab=seqclk}
C {devices/opin.sym} -240 330 0 0 {name=p12 lab=rst}
C {devices/opin.sym} -240 360 0 0 {name=p13 lab=rstb}
C {devices/iopin.sym} -300 390 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 420 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l1 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=M1p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=M1n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 220 80 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 220 50 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l6 lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 360 -50 0 0 {name=M2p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 50 0 0 {name=M2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 380 80 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 380 50 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l11 lab=clkt}
C {devices/lab_pin.sym} 580 0 0 0 {name=l12 lab=cmp_en}
C {sky130_fd_pr/pfet_01v8.sym} 640 -50 0 0 {name=M3p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 50 0 0 {name=M3n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 660 80 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 660 50 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l17 lab=enableb}
C {devices/lab_pin.sym} 840 0 0 0 {name=l18 lab=rst_int}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=M4p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=M4n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 920 80 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 920 50 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 0 0 1 {name=l23 lab=resetb}
C {sky130_fd_pr/pfet_01v8.sym} 200 290 0 0 {name=M5pa[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=M5pb[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M5na[1:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 450 0 0 {name=M5nb[1:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 260 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 220 290 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 220 360 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 320 0 1 {name=l27 lab=one_s,two_s}
C {devices/lab_pin.sym} 180 290 0 0 {name=l28 lab=clkb,clkt}
C {devices/lab_pin.sym} 180 360 0 0 {name=l29 lab=hold2,hold1}
C {devices/lab_pin.sym} 180 450 0 0 {name=l30 lab=clkb,clkt}
C {devices/lab_pin.sym} 260 450 0 0 {name=l31 lab=hold2,hold1}
C {devices/lab_pin.sym} 220 480 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 220 450 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 300 480 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 300 450 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 360 400 0 1 {name=l36 lab=one,two}
C {sky130_fd_pr/pfet_01v8.sym} 440 350 0 0 {name=M7p[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 450 0 0 {name=M7n[1:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 320 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 460 350 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 460 480 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 460 450 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 520 400 0 1 {name=l41 lab=onee_b,twoe_b}
C {sky130_fd_pr/pfet_01v8.sym} 580 350 0 0 {name=M8p[1:0] L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 450 0 0 {name=M8n[1:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 320 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 600 350 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 600 480 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 600 450 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 680 400 0 1 {name=l46 lab=phi1e,phi2e}
C {devices/lab_pin.sym} 140 800 0 0 {name=l47 lab=one,two}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=M11ap[1:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=M11an[1:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 720 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 220 750 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 880 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 220 850 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 300 800 0 1 {name=l52 lab=one_drive,two_drive}
C {sky130_fd_pr/res_high_po.sym} 300 830 0 0 {name=R11[1:0] W=0.35 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 830 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 300 880 0 0 {name=l54 lab=one_node,two_node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 910 0 0 {name=C11[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 940 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 830 0 0 {name=M11bp[1:0] L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 930 0 0 {name=M11bn[1:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 800 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 500 830 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 500 960 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 500 930 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 560 880 0 1 {name=l60 lab=onel,twol}
C {sky130_fd_pr/pfet_01v8.sym} 620 830 0 0 {name=M12p[1:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 930 0 0 {name=M12n[1:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 800 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 640 830 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 640 960 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 640 930 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 700 880 0 1 {name=l65 lab=onel_b,twol_b}
C {sky130_fd_pr/pfet_01v8.sym} 760 830 0 0 {name=M13p[1:0] L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 930 0 0 {name=M13n[1:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 780 830 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 780 960 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 780 930 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 860 880 0 1 {name=l70 lab=phi1,phi2}
C {sky130_fd_pr/pfet_01v8.sym} 620 1010 0 0 {name=M14p[1:0] L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1110 0 0 {name=M14n[1:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 980 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 640 1010 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 640 1140 0 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 640 1110 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 760 1060 0 1 {name=l75 lab=phi1b,phi2b}
C {devices/lab_pin.sym} 140 1300 0 0 {name=l76 lab=phi1,phi2}
C {sky130_fd_pr/pfet_01v8.sym} 200 1250 0 0 {name=M19ap[1:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1350 0 0 {name=M19an[1:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 220 1350 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 300 1300 0 1 {name=l81 lab=phi1_drive,phi2_drive}
C {sky130_fd_pr/res_high_po.sym} 300 1330 0 0 {name=R19[1:0] W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 280 1330 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 300 1380 0 0 {name=l83 lab=phi1_node,phi2_node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1410 0 0 {name=C19[1:0] model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 1440 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 1330 0 0 {name=M19bp[1:0] L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1430 0 0 {name=M19bn[1:0] L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 560 1380 0 1 {name=l89 lab=hold1,hold2}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l90 lab=onel_b}
C {sky130_fd_pr/pfet_01v8.sym} 200 1590 0 0 {name=M21p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 220 1590 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 220 1650 0 0 {name=RM21 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1650 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1750 0 0 {name=M21n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1780 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1730 0 0 {name=CM21 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1650 0 0 {name=M21bp L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 1750 0 0 {name=M21bn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1620 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 380 1650 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 380 1780 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 380 1750 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 440 1700 0 1 {name=l101 lab=late3}
C {sky130_fd_pr/pfet_01v8.sym} 540 1590 0 0 {name=M22p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1560 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 560 1590 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 560 1650 0 0 {name=RM22 W=0.35 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 1750 0 0 {name=M22n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1780 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 560 1750 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 1730 0 0 {name=CM22 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1650 0 0 {name=M22bp L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1750 0 0 {name=M22bn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1620 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 720 1650 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 720 1780 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 720 1750 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 780 1700 0 1 {name=l112 lab=late10}
C {sky130_fd_pr/pfet_01v8.sym} 880 1590 0 0 {name=M23p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1560 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 900 1650 0 0 {name=RM23 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 1750 0 0 {name=M23n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 900 1750 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1730 0 0 {name=CM23 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1760 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1650 0 0 {name=M23bp L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1750 0 0 {name=M23bn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1620 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1060 1650 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1060 1780 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1060 1750 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1120 1700 0 1 {name=l123 lab=late20}
C {sky130_fd_pr/pfet_01v8.sym} 200 1950 0 0 {name=M24pa L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2020 0 0 {name=M24pb L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2090 0 0 {name=M24pc L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2170 0 0 {name=M24na L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2170 0 0 {name=M24nb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 2170 0 0 {name=M24nc L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1920 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 220 2090 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l128 lab=late3}
C {devices/lab_pin.sym} 180 2020 0 0 {name=l129 lab=enableb}
C {devices/lab_pin.sym} 180 2090 0 0 {name=l130 lab=onee_b}
C {devices/lab_pin.sym} 180 2170 0 0 {name=l131 lab=late3}
C {devices/lab_pin.sym} 280 2170 0 0 {name=l132 lab=enableb}
C {devices/lab_pin.sym} 380 2170 0 0 {name=l133 lab=onee_b}
C {devices/lab_pin.sym} 220 2200 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 420 2200 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 500 2140 0 1 {name=l140 lab=strobe_i}
C {sky130_fd_pr/pfet_01v8.sym} 560 2090 0 0 {name=M25p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 2190 0 0 {name=M25n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2060 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 580 2090 0 1 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 580 2220 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 580 2190 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 640 2140 0 1 {name=l145 lab=strobe_b}
C {sky130_fd_pr/pfet_01v8.sym} 700 2090 0 0 {name=M26p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 2190 0 0 {name=M26n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2060 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 720 2090 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 720 2220 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 720 2190 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 780 2140 0 1 {name=l150 lab=strobe}
C {devices/lab_pin.sym} 920 2140 0 0 {name=l151 lab=late10}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2090 0 0 {name=M27p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2190 0 0 {name=M27n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2060 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1020 2090 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1020 2220 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1020 2190 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1080 2140 0 1 {name=l156 lab=seqclk}
C {sky130_fd_pr/pfet_01v8.sym} 200 2350 0 0 {name=M28pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2420 0 0 {name=M28pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 2490 0 0 {name=M28pc L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 2570 0 0 {name=M28na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2570 0 0 {name=M28nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 2570 0 0 {name=M28nc L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2320 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 220 2350 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 220 2420 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 220 2490 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 180 2350 0 0 {name=l161 lab=late20}
C {devices/lab_pin.sym} 180 2420 0 0 {name=l162 lab=resetb}
C {devices/lab_pin.sym} 180 2490 0 0 {name=l163 lab=clkb}
C {devices/lab_pin.sym} 180 2570 0 0 {name=l164 lab=late20}
C {devices/lab_pin.sym} 280 2570 0 0 {name=l165 lab=resetb}
C {devices/lab_pin.sym} 380 2570 0 0 {name=l166 lab=clkb}
C {devices/lab_pin.sym} 220 2600 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 220 2570 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 420 2600 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 500 2540 0 1 {name=l173 lab=rst_i}
C {sky130_fd_pr/pfet_01v8.sym} 560 2490 0 0 {name=M29p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 2590 0 0 {name=M29n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2460 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 580 2490 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 580 2620 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 580 2590 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 640 2540 0 1 {name=l178 lab=rstb}
C {sky130_fd_pr/pfet_01v8.sym} 700 2490 0 0 {name=M30p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 2590 0 0 {name=M30n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2460 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 720 2490 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 720 2620 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 720 2590 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 780 2540 0 1 {name=l183 lab=rst}
C {devices/capa.sym} 120 2830 0 0 {name=Cwire_phi1 m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 120 2800 0 0 {name=l184 lab=phi1}
C {devices/lab_pin.sym} 120 2860 0 0 {name=l185 lab=vss}
C {devices/capa.sym} 220 2830 0 0 {name=Cwire_phi1b m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 220 2800 0 0 {name=l186 lab=phi1b}
C {devices/lab_pin.sym} 220 2860 0 0 {name=l187 lab=vss}
C {devices/capa.sym} 320 2830 0 0 {name=Cwire_phi2 m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l188 lab=phi2}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l189 lab=vss}
C {devices/capa.sym} 420 2830 0 0 {name=Cwire_phi2b m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l190 lab=phi2b}
C {devices/lab_pin.sym} 420 2860 0 0 {name=l191 lab=vss}
C {devices/capa.sym} 520 2830 0 0 {name=Cwire_phi1e m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 520 2800 0 0 {name=l192 lab=phi1e}
C {devices/lab_pin.sym} 520 2860 0 0 {name=l193 lab=vss}
C {devices/capa.sym} 620 2830 0 0 {name=Cwire_phi2e m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 620 2800 0 0 {name=l194 lab=phi2e}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l195 lab=vss}
C {devices/capa.sym} 720 2830 0 0 {name=Cwire_strobe m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 720 2800 0 0 {name=l196 lab=strobe}
C {devices/lab_pin.sym} 720 2860 0 0 {name=l197 lab=vss}
C {devices/capa.sym} 820 2830 0 0 {name=Cwire_seqclk m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 820 2800 0 0 {name=l198 lab=seqclk}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l199 lab=vss}
C {devices/capa.sym} 920 2830 0 0 {name=Cwire_rst m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 920 2800 0 0 {name=l200 lab=rst}
C {devices/lab_pin.sym} 920 2860 0 0 {name=l201 lab=vss}
C {devices/capa.sym} 1020 2830 0 0 {name=Cwire_rstb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=l202 lab=rstb}
C {devices/lab_pin.sym} 1020 2860 0 0 {name=l203 lab=vss}
