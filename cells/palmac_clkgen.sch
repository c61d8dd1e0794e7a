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
T {complement of phi2e for the
transfer pfets: 0.15 pF, same
driver, one gate delay late} 760 500 0 0 0.15 0.15 {}
T {late phases, 1 ns after the early ones} 120 680 0 0 0.2 0.2 {}
T {late delay: 0.42 um driver into
35 kohm and 50 fF, l 0.5 receiver} 240 960 0 0 0.15 0.15 {}
T {late driver: 0.2 pF
of wdrv gates} 800 980 0 0 0.15 0.15 {}
T {gap feedback, taken from the loaded late outputs} 120 1180 0 0 0.2 0.2 {}
T {gap delay: 58 kohm and 50 fF,
at least 1 ns at ff_hot} 240 1460 0 0 0.15 0.15 {}
T {strobe, sequencer clock and reset window after phi1 rises} 120 1480 0 0 0.2 0.2 {}
T {10 ns to strobe, after the plates
have settled on the held output} 180 1820 0 0 0.15 0.15 {}
T {strobe ends at seqclk, once the decision is latched; the comparator's
reset kick and the chop edge settle before the reset window; a fourth nor input as the other three} 260 1880 0 0 0.15 0.15 {}
T {3 ns more to seqclk} 520 1820 0 0 0.15 0.15 {}
T {5 ns more to the reset window, which
leaves the reset 17 ns at ss_cold} 860 1820 0 0 0.15 0.15 {}
T {a falling input is delayed, a rising one clears the node at once} 120 1510 0 0 0.15 0.15 {}
T {output gates: one gate load on strobe and seqclk; the reset
pair drives the T-switch gates, about 0.3 pF on rst and 0.2 pF on
rstb, so rst falls with phi1e and rstb leads it by one small gate} 840 2230 0 0 0.15 0.15 {}
T {wire-load estimates: late phases 40 fF across the eight drivers, chop lines 30 fF to the OTA,
early phases and phi2eb 20 fF to the summing switches, others 10 fF} 120 2740 0 0 0.2 0.2 {}
T {chop toggle: master follows state_b while seqclk is low, the slave takes it when seqclk rises,
so chop changes once a cycle between seqclk and the reset window, and a reset shares its chop
state with the transfer after it. rst_n low holds chop low and forces master_b high, so the first
toggle after release comes at the next seqclk} 1380 620 0 0 0.2 0.2 {}
T {transmission gates: 0.42 / 0.84 um,
small load on seqclk} 1400 1000 0 0 0.15 0.15 {}
T {nand, nor and keepers: 0.42 / 0.84 um
minimum gates, only the next gate as load} 1700 1060 0 0 0.15 0.15 {}
T {chop drivers: 3 / 6 um as the late phases,
about 0.13 pF of chopper gates and wire each} 1440 1660 0 0 0.15 0.15 {}
T {reset buffers: one small gate on the rst_n line} 1140 -160 0 0 0.15 0.15 {}
T {toggle clock: its own complement of seqclk, one gate
late, so the slave opens only after seqclk rises} 1380 1720 0 0 0.15 0.15 {}
N 1440 1800 1440 1900 {}
N 1480 1830 1480 1870 {}
N 1400 1850 1440 1850 {}
N 1480 1850 1540 1850 {}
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
N 760 350 760 450 {}
N 740 400 760 400 {}
N 800 380 800 420 {}
N 800 400 880 400 {}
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
N 420 2140 480 2140 {}
N 480 2140 500 2140 {}
N 220 1910 220 1920 {}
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
N 1140 -50 1140 50 {}
N 1180 -20 1180 20 {}
N 1100 0 1140 0 {}
N 1180 0 1240 0 {}
N 1240 0 1280 0 {}
N 1280 -50 1280 50 {}
N 1320 -20 1320 20 {}
N 1320 0 1380 0 {}
N 1420 860 1420 870 {}
N 1540 860 1540 870 {}
N 1420 860 1540 860 {}
N 1420 930 1420 940 {}
N 1540 930 1540 940 {}
N 1420 940 1540 940 {}
N 1720 880 1720 900 {}
N 1720 900 1720 920 {}
N 1800 880 1800 900 {}
N 1720 900 1800 900 {}
N 1800 900 1840 900 {}
N 1720 980 1720 990 {}
N 1940 850 1940 950 {}
N 1980 880 1980 920 {}
N 1900 900 1940 900 {}
N 1980 900 2040 900 {}
N 2120 860 2120 870 {}
N 2240 860 2240 870 {}
N 2120 860 2240 860 {}
N 2120 930 2120 940 {}
N 2240 930 2240 940 {}
N 2120 940 2240 940 {}
N 1420 1210 1420 1220 {}
N 1540 1210 1540 1220 {}
N 1420 1210 1540 1210 {}
N 1420 1280 1420 1290 {}
N 1540 1280 1540 1290 {}
N 1420 1290 1540 1290 {}
N 1720 1160 1720 1170 {}
N 1720 1230 1720 1250 {}
N 1720 1250 1720 1270 {}
N 1720 1250 1800 1250 {}
N 1800 1250 1800 1270 {}
N 1800 1250 1840 1250 {}
N 1940 1200 1940 1300 {}
N 1980 1230 1980 1270 {}
N 1900 1250 1940 1250 {}
N 1980 1250 2040 1250 {}
N 2120 1210 2120 1220 {}
N 2240 1210 2240 1220 {}
N 2120 1210 2240 1210 {}
N 2120 1280 2120 1290 {}
N 2240 1280 2240 1290 {}
N 2120 1290 2240 1290 {}
N 1440 1500 1440 1600 {}
N 1480 1530 1480 1570 {}
N 1400 1550 1440 1550 {}
N 1480 1550 1540 1550 {}
N 1540 1550 1580 1550 {}
N 1580 1500 1580 1600 {}
N 1620 1530 1620 1570 {}
N 1620 1550 1680 1550 {}
N 1840 1500 1840 1600 {}
N 1880 1530 1880 1570 {}
N 1800 1550 1840 1550 {}
N 1880 1550 1940 1550 {}
N 1940 1550 1980 1550 {}
N 1980 1500 1980 1600 {}
N 2020 1530 2020 1570 {}
N 2020 1550 2080 1550 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=cmp_en}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=rst_int}
C {devices/ipin.sym} -300 90 0 0 {name=p16 lab=rst_n}
C {devices/opin.sym} -240 120 0 0 {name=p4 lab=phi1e}
C {devices/opin.sym} -240 150 0 0 {name=p5 lab=phi1}
C {devices/opin.sym} -240 180 0 0 {name=p6 lab=phi1b}
C {devices/opin.sym} -240 210 0 0 {name=p7 lab=phi2e}
C {devices/opin.sym} -240 240 0 0 {name=p8 lab=phi2}
C {devices/opin.sym} -240 270 0 0 {name=p9 lab=phi2b}
C {devices/opin.sym} -240 300 0 0 {name=p10 lab=strobe}
C {devices/opin.sym} -240 330 0 0 {name=p11 lab=seqclk}
C {devices/opin.sym} -240 360 0 0 {name=p12 lab=rst}
C {devices/opin.sym} -240 390 0 0 {name=p13 lab=rstb}
C {devices/opin.sym} -240 420 0 0 {name=p17 lab=chop}
C {devices/opin.sym} -240 450 0 0 {name=p18 lab=chopb}
C {devices/opin.sym} -240 480 0 0 {name=p19 lab=phi2eb}
C {devices/iopin.sym} -300 510 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 540 0 1 {name=p15 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 780 350 0 0 {name=M9p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 450 0 0 {name=M9n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 320 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 800 350 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 800 480 0 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} 800 450 0 1 {name=l313 lab=vss}
C {devices/lab_pin.sym} 740 400 0 0 {name=l314 lab=phi2e}
C {devices/lab_pin.sym} 880 400 0 1 {name=l315 lab=phi2eb}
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
C {sky130_fd_pr/res_high_po.sym} 220 1650 0 0 {name=RM21 W=0.35 L=131 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po.sym} 560 1650 0 0 {name=RM22 W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po.sym} 900 1650 0 0 {name=RM23 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 1880 0 0 {name=M24pd L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 220 1880 0 1 {name=l390 lab=vdd}
C {devices/lab_pin.sym} 180 1880 0 0 {name=l391 lab=seqclk}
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
C {sky130_fd_pr/nfet_01v8.sym} 460 2170 0 0 {name=M24nd L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 0 {name=l392 lab=seqclk}
C {devices/lab_pin.sym} 480 2200 0 0 {name=l393 lab=vss}
C {devices/lab_pin.sym} 480 2170 0 1 {name=l394 lab=vss}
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
C {sky130_fd_pr/pfet_01v8.sym} 560 2490 0 0 {name=M29p L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 2590 0 0 {name=M29n L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2460 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 580 2490 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 580 2620 0 0 {name=l176 lab=vss}
C {devices/lab_pin.sym} 580 2590 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 640 2540 0 1 {name=l178 lab=rstb}
C {sky130_fd_pr/pfet_01v8.sym} 700 2490 0 0 {name=M30p L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 2590 0 0 {name=M30n L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} 1100 0 0 0 {name=l204 lab=rst_n}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -50 0 0 {name=M31p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 50 0 0 {name=M31n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1180 -50 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l209 lab=chop_clear}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=M32p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=M32n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1320 80 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l214 lab=chop_run}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=M33n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 1 {name=M33p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l215 lab=seqclk_b}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l216 lab=seqclk}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1420 860 0 0 {name=l219 lab=state_b}
C {devices/lab_pin.sym} 1540 940 0 1 {name=l220 lab=master}
C {sky130_fd_pr/pfet_01v8.sym} 1700 850 0 0 {name=M34pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 850 0 0 {name=M34pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 950 0 0 {name=M34na L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1020 0 0 {name=M34nb L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 820 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1720 850 0 1 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 1800 820 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1800 850 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l225 lab=master}
C {devices/lab_pin.sym} 1760 850 0 0 {name=l226 lab=chop_run}
C {devices/lab_pin.sym} 1680 950 0 0 {name=l227 lab=master}
C {devices/lab_pin.sym} 1680 1020 0 0 {name=l228 lab=chop_run}
C {devices/lab_pin.sym} 1720 950 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1720 1020 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1720 1050 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1840 900 0 1 {name=l232 lab=master_b}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l233 lab=master_b}
C {sky130_fd_pr/pfet_01v8.sym} 1960 850 0 0 {name=M35p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 950 0 0 {name=M35n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1980 850 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1980 980 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 1980 950 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 2040 900 0 1 {name=l238 lab=master_f}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M36n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 900 0 1 {name=M36p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l239 lab=seqclk}
C {devices/lab_pin.sym} 2280 900 0 1 {name=l240 lab=seqclk_b}
C {devices/lab_pin.sym} 2120 900 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 2240 900 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 2120 860 0 0 {name=l243 lab=master_f}
C {devices/lab_pin.sym} 2240 940 0 1 {name=l244 lab=master}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1250 0 0 {name=M37n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1250 0 1 {name=M37p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l245 lab=seqclk}
C {devices/lab_pin.sym} 1580 1250 0 1 {name=l246 lab=seqclk_b}
C {devices/lab_pin.sym} 1420 1250 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 1540 1250 0 0 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 1420 1210 0 0 {name=l249 lab=master_b}
C {devices/lab_pin.sym} 1540 1290 0 1 {name=l250 lab=slave}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1130 0 0 {name=M38pa L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=M38pb L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1300 0 0 {name=M38na L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1300 0 0 {name=M38nb L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 1680 1130 0 0 {name=l254 lab=chop_clear}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l255 lab=slave}
C {devices/lab_pin.sym} 1680 1300 0 0 {name=l256 lab=slave}
C {devices/lab_pin.sym} 1760 1300 0 0 {name=l257 lab=chop_clear}
C {devices/lab_pin.sym} 1720 1330 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 1720 1300 0 1 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 1800 1300 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 1840 1250 0 1 {name=l262 lab=state}
C {devices/lab_pin.sym} 1900 1250 0 0 {name=l263 lab=state}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1200 0 0 {name=M39p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1300 0 0 {name=M39n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1170 0 0 {name=l264 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1980 1330 0 0 {name=l266 lab=vss}
C {devices/lab_pin.sym} 1980 1300 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 2040 1250 0 1 {name=l268 lab=state_b}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=M40n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1250 0 1 {name=M40p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1250 0 0 {name=l269 lab=seqclk_b}
C {devices/lab_pin.sym} 2280 1250 0 1 {name=l270 lab=seqclk}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2240 1250 0 0 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 2120 1210 0 0 {name=l273 lab=state_b}
C {devices/lab_pin.sym} 2240 1290 0 1 {name=l274 lab=slave}
C {devices/lab_pin.sym} 1400 1550 0 0 {name=l275 lab=state}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1500 0 0 {name=M41p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1600 0 0 {name=M41n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1470 0 0 {name=l276 lab=vdd}
C {devices/lab_pin.sym} 1480 1500 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 1480 1630 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 1480 1600 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1540 1550 0 1 {name=l280 lab=state_d}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M42p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M42n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l284 lab=vss}
C {devices/lab_pin.sym} 1680 1550 0 1 {name=l285 lab=chop}
C {devices/lab_pin.sym} 1800 1550 0 0 {name=l286 lab=slave}
C {sky130_fd_pr/pfet_01v8.sym} 1860 1500 0 0 {name=M43p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1600 0 0 {name=M43n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1470 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1880 1500 0 1 {name=l288 lab=vdd}
C {devices/lab_pin.sym} 1880 1630 0 0 {name=l289 lab=vss}
C {devices/lab_pin.sym} 1880 1600 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 1940 1550 0 1 {name=l291 lab=slave_d}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=M44p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M44n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l292 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 2020 1600 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 2080 1550 0 1 {name=l296 lab=chopb}
C {devices/capa.sym} 1120 2830 0 0 {name=Cwire_chop m=1 value=30f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1120 2800 0 0 {name=l297 lab=chop}
C {devices/lab_pin.sym} 1120 2860 0 0 {name=l298 lab=vss}
C {devices/capa.sym} 1220 2830 0 0 {name=Cwire_chopb m=1 value=30f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1220 2800 0 0 {name=l299 lab=chopb}
C {devices/lab_pin.sym} 1220 2860 0 0 {name=l300 lab=vss}
C {devices/capa.sym} 1320 2830 0 0 {name=Cwire_phi2eb m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1320 2800 0 0 {name=l316 lab=phi2eb}
C {devices/lab_pin.sym} 1320 2860 0 0 {name=l317 lab=vss}
C {devices/lab_pin.sym} 1400 1850 0 0 {name=l318 lab=seqclk}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1800 0 0 {name=M45p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1900 0 0 {name=M45n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1770 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 1480 1800 0 1 {name=l320 lab=vdd}
C {devices/lab_pin.sym} 1480 1930 0 0 {name=l321 lab=vss}
C {devices/lab_pin.sym} 1480 1900 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 1540 1850 0 1 {name=l323 lab=seqclk_b}
