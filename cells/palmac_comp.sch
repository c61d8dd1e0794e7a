v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitive front end} -1680 -620 0 0 0.3 0.3 {}
T {while strobe is low each gate sits at mid and its output plate follows outp or outn.
strobe releases the gates, move then puts the output plates on the thresholds and fire
strobes the pair, so each gate steps by (threshold - output) x 0.43 and the outputs'
common mode reaches the pair only as common mode. The output plates rejoin the
outputs inside phase 2, once the integrator's switches and chopper have settled} -1680 -590 0 0 0.15 0.15 {}
T {strongarm} -60 -560 0 0 0.3 0.3 {}
T {set-reset latch} 2200 -560 0 0 0.3 0.3 {}
T {strobe timing} -1540 160 0 0 0.3 0.3 {}
T {mid: two res_high_po of 50 / 0.35 um,
half supply for about 20 uA, where the
pair's offset is lowest} -1160 -450 0 0 0.15 0.15 {}
T {gate reset: lvt 8 / 16 um, holds the gate
at mid while the plate follows the output} -760 -370 0 0 0.15 0.15 {}
T {gate reset: lvt 8 / 16 um} 500 -370 0 0 0.15 0.15 {}
T {output and cross capacitors: 22 x 22 um, about 1 pF,
four times the pair's gate, so a gate sees 0.43 of
(threshold - output) and the pair's offset grows by 2.3} -1160 -260 0 0 0.15 0.15 {}
T {plate to output: lvt 8 / 16 um, 2.3 ns with
the 1 pF plate at mid-rail at ss_cold} -1700 60 0 0 0.15 0.15 {}
T {plate to threshold: lvt 12 / 24 um,
settled before fire at ss_cold} -1340 110 0 0 0.15 0.15 {}
T {cross plate: the same pair, always on, so
either gate sees one switch at thp and one at
thn when the tail kicks, whatever the threshold} -960 60 0 0 0.15 0.15 {}
T {plate to output: lvt 8 / 16 um} 1420 60 0 0 0.15 0.15 {}
T {plate to threshold: lvt 12 / 24 um} 1080 110 0 0 0.15 0.15 {}
T {cross plate: always on} 720 60 0 0 0.15 0.15 {}
T {precharge: 1 um,
reset well inside the gap} -520 -480 0 0 0.15 0.15 {}
T {latch pmos: 2 um2} -150 -470 0 0 0.15 0.15 {}
T {latch nmos: 2 um2, the pair at half
supply keeps the latch share near 1 mV} -150 -320 0 0 0.15 0.15 {}
T {input pair: w l 32 um2,
0.6 mV sigma a device, l 1 for gm} -300 -120 0 0 0.15 0.15 {}
T {tail: 4 um, on fire} 30 -80 0 0 0.15 0.15 {}
T {buffers: same load on both latch
nodes whatever dec holds} 2000 -250 0 0 0.15 0.15 {}
T {nor gates: small, into the bridge load} 2280 -190 0 0 0.15 0.15 {}
T {gate delay: minimum inverters,
move follows the release by 0.3 ns} -1540 410 0 0 0.15 0.15 {}
T {move driver: 6 / 3 um into
four switch pairs a side} -1080 410 0 0 0.15 0.15 {}
T {slow chain: l 1.2 um, 2.6 ns at tt and 3.6 ns
at ss_cold for the plates to settle, and fire still
decides before seqclk} -880 410 0 0 0.15 0.15 {}
T {fire driver: 4 / 2 um into
the precharge and tail gates} -240 410 0 0 0.15 0.15 {}
T {moveb: 6 / 3 um as move} -1540 690 0 0 0.15 0.15 {}
T {plate return: four more slow stages keep move high for
about 5 ns after strobe falls, so the plates' kick lands in
phase 2 and not in the gap where the chopper switches} -720 690 0 0 0.15 0.15 {}
T {move: nor of strobed and slow8,
small, into the move driver} -60 720 0 0 0.15 0.15 {}
T {hold: nor of strobe and move, so the gates are released
first and held again after the plates return; small devices} -1240 720 0 0 0.15 0.15 {}
T {holdb: 2 / 1 um into
the reset pmos gates} -920 690 0 0 0.15 0.15 {}
T {wire-load estimates: 40 fF on each plate (bottom plate and switch wiring), 5 fF on the gates and mid,
10 fF on the switch lines, 3 fF inside the strongarm, 10 fF on dec and decb to the bridge} -1500 880 0 0 0.2 0.2 {}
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
N -300 -120 0 -120 {lab=tail}
N 0 -120 300 -120 {lab=tail}
N 0 -120 0 -90 {lab=tail}
N -1190 -180 -810 -180 {lab=gaten}
N -810 -180 -610 -180 {lab=gaten}
N -610 -180 -340 -180 {lab=gaten}
N 340 -180 610 -180 {lab=gatep}
N 610 -180 810 -180 {lab=gatep}
N 810 -180 1190 -180 {lab=gatep}
N -680 -230 -610 -230 {lab=gaten}
N -610 -230 -540 -230 {lab=gaten}
N -610 -230 -610 -180 {lab=gaten}
N -680 -290 -610 -290 {lab=mid}
N -610 -290 -540 -290 {lab=mid}
N -610 -320 -610 -290 {lab=mid}
N 540 -230 610 -230 {lab=gatep}
N 610 -230 680 -230 {lab=gatep}
N 610 -230 610 -180 {lab=gatep}
N 540 -290 610 -290 {lab=mid}
N 610 -290 680 -290 {lab=mid}
N 610 -320 610 -290 {lab=mid}
N -860 -370 -860 -350 {lab=mid}
N -860 -350 -860 -330 {lab=mid}
N -1190 -120 -1190 -80 {lab=platen}
N -1620 -80 -1440 -80 {lab=platen}
N -1440 -80 -1280 -80 {lab=platen}
N -1280 -80 -1190 -80 {lab=platen}
N -1190 -80 -1100 -80 {lab=platen}
N -1620 -20 -1530 -20 {lab=outn}
N -1530 -20 -1440 -20 {lab=outn}
N -1530 -20 -1530 20 {lab=outn}
N -1280 -20 -1190 -20 {lab=thn}
N -1190 -20 -1100 -20 {lab=thn}
N -1190 -20 -1190 20 {lab=thn}
N -810 -120 -810 -80 {lab=crossn}
N -900 -80 -810 -80 {lab=crossn}
N -810 -80 -720 -80 {lab=crossn}
N -900 -20 -810 -20 {lab=thp}
N -810 -20 -720 -20 {lab=thp}
N -810 -20 -810 20 {lab=thp}
N 1190 -120 1190 -80 {lab=platep}
N 1440 -80 1620 -80 {lab=platep}
N 1280 -80 1440 -80 {lab=platep}
N 1190 -80 1280 -80 {lab=platep}
N 1100 -80 1190 -80 {lab=platep}
N 1530 -20 1620 -20 {lab=outp}
N 1440 -20 1530 -20 {lab=outp}
N 1530 -20 1530 20 {lab=outp}
N 1190 -20 1280 -20 {lab=thp}
N 1100 -20 1190 -20 {lab=thp}
N 1190 -20 1190 20 {lab=thp}
N 810 -120 810 -80 {lab=crossp}
N 810 -80 900 -80 {lab=crossp}
N 720 -80 810 -80 {lab=crossp}
N 810 -20 900 -20 {lab=thn}
N 720 -20 810 -20 {lab=thn}
N 810 -20 810 20 {lab=thn}
N 2040 -420 2040 -320 {lab=latchp}
N 2020 -370 2040 -370 {lab=latchp}
N 2080 -390 2080 -350 {lab=setp}
N 2080 -370 2120 -370 {lab=setp}
N 2080 -500 2080 -450 {lab=vdd}
N 400 -500 2080 -500 {lab=vdd}
N 2040 -120 2040 -20 {lab=latchn}
N 2020 -70 2040 -70 {lab=latchn}
N 2080 -90 2080 -50 {lab=setn}
N 2080 -70 2120 -70 {lab=setn}
N 2280 -410 2280 -390 {lab=#net1}
N 2280 -330 2280 -300 {lab=dec}
N 2280 -300 2280 -280 {lab=dec}
N 2280 -300 2380 -300 {lab=dec}
N 2380 -300 2380 -280 {lab=dec}
N 2380 -300 2420 -300 {lab=dec}
N 2580 -410 2580 -390 {lab=#net2}
N 2580 -330 2580 -300 {lab=decb}
N 2580 -300 2580 -280 {lab=decb}
N 2580 -300 2680 -300 {lab=decb}
N 2680 -300 2680 -280 {lab=decb}
N 2680 -300 2720 -300 {lab=decb}
N -1520 260 -1520 310 {lab=strobe}
N -1520 310 -1520 360 {lab=strobe}
N -1480 290 -1480 310 {lab=strobeb}
N -1480 310 -1480 330 {lab=strobeb}
N -1480 310 -1380 310 {lab=strobeb}
N -1360 260 -1360 310 {lab=strobeb}
N -1360 310 -1360 360 {lab=strobeb}
N -1380 310 -1360 310 {lab=strobeb}
N -1320 290 -1320 310 {lab=strobed}
N -1320 310 -1320 330 {lab=strobed}
N -1040 260 -1040 310 {lab=strobedb}
N -1040 310 -1040 360 {lab=strobedb}
N -1000 290 -1000 310 {lab=move}
N -1000 310 -1000 330 {lab=move}
N -880 260 -880 310 {lab=move}
N -880 310 -880 360 {lab=move}
N -840 290 -840 310 {lab=slow1}
N -840 310 -840 330 {lab=slow1}
N -840 310 -720 310 {lab=slow1}
N -720 260 -720 310 {lab=slow1}
N -720 310 -720 360 {lab=slow1}
N -680 290 -680 310 {lab=slow2}
N -680 310 -680 330 {lab=slow2}
N -680 310 -560 310 {lab=slow2}
N -560 260 -560 310 {lab=slow2}
N -560 310 -560 360 {lab=slow2}
N -520 290 -520 310 {lab=slow3}
N -520 310 -520 330 {lab=slow3}
N -520 310 -400 310 {lab=slow3}
N -400 260 -400 310 {lab=slow3}
N -400 310 -400 360 {lab=slow3}
N -360 290 -360 310 {lab=slow4}
N -360 310 -360 330 {lab=slow4}
N -360 310 -240 310 {lab=slow4}
N -240 260 -240 310 {lab=slow4}
N -240 310 -240 360 {lab=slow4}
N -200 290 -200 310 {lab=fireb}
N -200 310 -200 330 {lab=fireb}
N -200 310 -80 310 {lab=fireb}
N -80 260 -80 310 {lab=fireb}
N -80 310 -80 360 {lab=fireb}
N -40 290 -40 310 {lab=fire}
N -40 310 -40 330 {lab=fire}
N -1520 520 -1520 570 {lab=move}
N -1520 570 -1520 620 {lab=move}
N -1480 550 -1480 570 {lab=moveb}
N -1480 570 -1480 590 {lab=moveb}
N -1180 490 -1180 530 {lab=#net3}
N -1180 590 -1180 610 {lab=hold}
N -1180 610 -1180 630 {lab=hold}
N -1180 610 -1110 610 {lab=hold}
N -1110 610 -1040 610 {lab=hold}
N -1040 610 -1040 630 {lab=hold}
N -920 520 -920 570 {lab=hold}
N -920 570 -920 620 {lab=hold}
N -880 550 -880 570 {lab=holdb}
N -880 570 -880 590 {lab=holdb}
N -720 520 -720 570 {lab=slow4}
N -720 570 -720 620 {lab=slow4}
N -680 550 -680 570 {lab=slow5}
N -680 570 -680 590 {lab=slow5}
N -680 570 -560 570 {lab=slow5}
N -560 520 -560 570 {lab=slow5}
N -560 570 -560 620 {lab=slow5}
N -520 550 -520 570 {lab=slow6}
N -520 570 -520 590 {lab=slow6}
N -520 570 -400 570 {lab=slow6}
N -400 520 -400 570 {lab=slow6}
N -400 570 -400 620 {lab=slow6}
N -360 550 -360 570 {lab=slow7}
N -360 570 -360 590 {lab=slow7}
N -360 570 -240 570 {lab=slow7}
N -240 520 -240 570 {lab=slow7}
N -240 570 -240 620 {lab=slow7}
N -200 550 -200 570 {lab=slow8}
N -200 570 -200 590 {lab=slow8}
N -20 490 -20 530 {lab=#net12}
N -20 590 -20 610 {lab=movein}
N -20 610 -20 630 {lab=movein}
N -20 610 50 610 {lab=movein}
N 50 610 120 610 {lab=movein}
N 120 610 120 630 {lab=movein}
C {devices/ipin.sym} -1900 -560 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -1900 -530 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -1900 -500 0 0 {name=p3 lab=thp}
C {devices/ipin.sym} -1900 -470 0 0 {name=p4 lab=thn}
C {devices/ipin.sym} -1900 -440 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -1840 -410 0 0 {name=p6 lab=dec}
C {devices/opin.sym} -1840 -380 0 0 {name=p7 lab=decb}
C {devices/iopin.sym} -1900 -350 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -1900 -320 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} -400 -500 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -400 0 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -420 -420 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -440 -420 0 0 {name=l3 lab=fire}
C {devices/lab_pin.sym} -400 -420 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -420 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l5 lab=latchn}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -60 -420 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -420 0 1 {name=l7 lab=fire}
C {devices/lab_pin.sym} -80 -420 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 -420 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -420 0 0 {name=l9 lab=fire}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 1 {name=M9 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l11 lab=latchp}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 1 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l13 lab=fire}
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
C {devices/lab_pin.sym} -40 -60 0 0 {name=l25 lab=fire}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -1190 -180 0 0 {name=l27 lab=gaten}
C {devices/lab_pin.sym} 1190 -180 0 1 {name=l28 lab=gatep}
C {sky130_fd_pr/res_high_po.sym} -860 -400 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -430 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -880 -400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -860 -300 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -860 -270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -880 -300 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} -860 -350 0 1 {name=l33 lab=mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -260 0 0 {name=M26n L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -720 -260 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} -680 -260 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 -260 0 0 {name=M26p L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -260 0 0 {name=l36 lab=holdb}
C {devices/lab_pin.sym} -540 -260 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -610 -320 0 0 {name=l38 lab=mid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -260 0 1 {name=M27n L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l39 lab=hold}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -260 0 1 {name=M27p L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l41 lab=holdb}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 610 -320 0 1 {name=l43 lab=mid}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1190 -150 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -810 -150 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1190 -150 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 -150 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1640 -50 0 0 {name=M20n L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1660 -50 0 0 {name=l44 lab=moveb}
C {devices/lab_pin.sym} -1620 -50 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1460 -50 0 0 {name=M20p L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1480 -50 0 0 {name=l46 lab=move}
C {devices/lab_pin.sym} -1440 -50 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -1620 -80 0 0 {name=l48 lab=platen}
C {devices/lab_pin.sym} -1530 20 0 0 {name=l49 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 -50 0 0 {name=M22n L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1320 -50 0 0 {name=l50 lab=move}
C {devices/lab_pin.sym} -1280 -50 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1120 -50 0 0 {name=M22p L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -1140 -50 0 0 {name=l52 lab=moveb}
C {devices/lab_pin.sym} -1100 -50 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} -1190 20 0 0 {name=l54 lab=thn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -920 -50 0 0 {name=M24n L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -940 -50 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -900 -50 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 -50 0 0 {name=M24p L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -760 -50 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} -720 -50 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} -810 20 0 0 {name=l59 lab=thp}
C {devices/lab_pin.sym} -720 -80 0 1 {name=l60 lab=crossn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -50 0 1 {name=M21n L=0.15 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 -50 0 1 {name=l61 lab=moveb}
C {devices/lab_pin.sym} 1620 -50 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 -50 0 1 {name=M21p L=0.35 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -50 0 1 {name=l63 lab=move}
C {devices/lab_pin.sym} 1440 -50 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l65 lab=platep}
C {devices/lab_pin.sym} 1530 20 0 1 {name=l66 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -50 0 1 {name=M23n L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l67 lab=move}
C {devices/lab_pin.sym} 1280 -50 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -50 0 1 {name=M23p L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=l69 lab=moveb}
C {devices/lab_pin.sym} 1100 -50 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1190 20 0 1 {name=l71 lab=thp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 -50 0 1 {name=M25n L=0.15 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -50 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 900 -50 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 -50 0 1 {name=M25p L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 810 20 0 1 {name=l76 lab=thn}
C {devices/lab_pin.sym} 720 -80 0 0 {name=l77 lab=crossp}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -420 0 0 {name=M15p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -420 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -320 0 0 {name=M15n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -320 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2080 -290 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l81 lab=latchp}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l82 lab=setp}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -120 0 0 {name=M16p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -120 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -20 0 0 {name=M16n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -20 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2080 10 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l87 lab=latchn}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l88 lab=setn}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -440 0 0 {name=M17pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -440 0 0 {name=l89 lab=setn}
C {devices/lab_pin.sym} 2280 -440 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2280 -470 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -360 0 0 {name=M17pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -360 0 0 {name=l92 lab=decb}
C {devices/lab_pin.sym} 2280 -360 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -250 0 0 {name=M17na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -250 0 0 {name=l94 lab=setn}
C {devices/lab_pin.sym} 2280 -250 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2280 -220 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -250 0 0 {name=M17nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -250 0 0 {name=l97 lab=decb}
C {devices/lab_pin.sym} 2380 -250 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2380 -220 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l100 lab=dec}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -440 0 0 {name=M18pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -440 0 0 {name=l101 lab=setp}
C {devices/lab_pin.sym} 2580 -440 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2580 -470 0 0 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -360 0 0 {name=M18pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -360 0 0 {name=l104 lab=dec}
C {devices/lab_pin.sym} 2580 -360 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -250 0 0 {name=M18na L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 -250 0 0 {name=l106 lab=setp}
C {devices/lab_pin.sym} 2580 -250 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2580 -220 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -250 0 0 {name=M18nb L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 -250 0 0 {name=l109 lab=dec}
C {devices/lab_pin.sym} 2680 -250 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2680 -220 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l112 lab=decb}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l113 lab=latchp}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l114 lab=latchn}
C {devices/lab_pin.sym} -400 -240 0 0 {name=l115 lab=left}
C {devices/lab_pin.sym} 400 -240 0 1 {name=l116 lab=right}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l117 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -1500 260 0 0 {name=M30p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 230 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} -1480 260 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 360 0 0 {name=M30n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 360 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} -1480 390 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} -1520 310 0 0 {name=l122 lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} -1340 260 0 0 {name=M31p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1320 230 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -1320 260 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1340 360 0 0 {name=M31n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1320 360 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} -1320 390 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1020 260 0 0 {name=M33p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 230 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} -1000 260 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1020 360 0 0 {name=M33n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1000 360 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} -1000 390 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} -1000 310 0 1 {name=l135 lab=move}
C {sky130_fd_pr/pfet_01v8.sym} -860 260 0 0 {name=M35p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 230 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} -840 260 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -860 360 0 0 {name=M35n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 360 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} -840 390 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 260 0 0 {name=M36p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 230 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} -680 260 0 1 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 360 0 0 {name=M36n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 360 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} -680 390 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -540 260 0 0 {name=M37p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 230 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} -520 260 0 1 {name=l145 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -540 360 0 0 {name=M37n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 360 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} -520 390 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -380 260 0 0 {name=M38p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 230 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} -360 260 0 1 {name=l149 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -380 360 0 0 {name=M38n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 360 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} -360 390 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -220 260 0 0 {name=M39p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 230 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} -200 260 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -220 360 0 0 {name=M39n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 360 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} -200 390 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -60 260 0 0 {name=M40p L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 230 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} -40 260 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -60 360 0 0 {name=M40n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 360 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} -40 390 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} -40 310 0 1 {name=l160 lab=fire}
C {sky130_fd_pr/pfet_01v8.sym} -1500 520 0 0 {name=M34p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 490 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -1480 520 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1500 620 0 0 {name=M34n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1480 620 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} -1480 650 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} -1520 570 0 0 {name=l165 lab=move}
C {devices/lab_pin.sym} -1480 570 0 1 {name=l166 lab=moveb}
C {sky130_fd_pr/pfet_01v8.sym} -1200 460 0 0 {name=M41pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1220 460 0 0 {name=l167 lab=strobe}
C {devices/lab_pin.sym} -1180 430 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} -1180 460 0 1 {name=l169 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1200 560 0 0 {name=M41pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1220 560 0 0 {name=l170 lab=move}
C {devices/lab_pin.sym} -1180 560 0 1 {name=l171 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 660 0 0 {name=M41na L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1220 660 0 0 {name=l172 lab=strobe}
C {devices/lab_pin.sym} -1180 660 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} -1180 690 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1060 660 0 0 {name=M41nb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 660 0 0 {name=l175 lab=move}
C {devices/lab_pin.sym} -1040 660 0 1 {name=l176 lab=vss}
C {devices/lab_pin.sym} -1040 690 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} -1110 610 0 1 {name=l178 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} -900 520 0 0 {name=M42p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 490 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} -880 520 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 620 0 0 {name=M42n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 620 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} -880 650 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} -920 570 0 0 {name=l183 lab=hold}
C {devices/lab_pin.sym} -880 570 0 1 {name=l184 lab=holdb}
C {devices/capa.sym} -1500 800 0 0 {name=Cwire_gaten m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1500 770 0 0 {name=l185 lab=gaten}
C {devices/lab_pin.sym} -1500 830 0 0 {name=l186 lab=vss}
C {devices/capa.sym} -1400 800 0 0 {name=Cwire_gatep m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1400 770 0 0 {name=l187 lab=gatep}
C {devices/lab_pin.sym} -1400 830 0 0 {name=l188 lab=vss}
C {devices/capa.sym} -1300 800 0 0 {name=Cwire_platen m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1300 770 0 0 {name=l189 lab=platen}
C {devices/lab_pin.sym} -1300 830 0 0 {name=l190 lab=vss}
C {devices/capa.sym} -1200 800 0 0 {name=Cwire_platep m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1200 770 0 0 {name=l191 lab=platep}
C {devices/lab_pin.sym} -1200 830 0 0 {name=l192 lab=vss}
C {devices/capa.sym} -1100 800 0 0 {name=Cwire_crossn m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1100 770 0 0 {name=l193 lab=crossn}
C {devices/lab_pin.sym} -1100 830 0 0 {name=l194 lab=vss}
C {devices/capa.sym} -1000 800 0 0 {name=Cwire_crossp m=1 value=40f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1000 770 0 0 {name=l195 lab=crossp}
C {devices/lab_pin.sym} -1000 830 0 0 {name=l196 lab=vss}
C {devices/capa.sym} -900 800 0 0 {name=Cwire_mid m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -900 770 0 0 {name=l197 lab=mid}
C {devices/lab_pin.sym} -900 830 0 0 {name=l198 lab=vss}
C {devices/capa.sym} -800 800 0 0 {name=Cwire_move m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -800 770 0 0 {name=l199 lab=move}
C {devices/lab_pin.sym} -800 830 0 0 {name=l200 lab=vss}
C {devices/capa.sym} -700 800 0 0 {name=Cwire_moveb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -700 770 0 0 {name=l201 lab=moveb}
C {devices/lab_pin.sym} -700 830 0 0 {name=l202 lab=vss}
C {devices/capa.sym} -600 800 0 0 {name=Cwire_hold m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -600 770 0 0 {name=l203 lab=hold}
C {devices/lab_pin.sym} -600 830 0 0 {name=l204 lab=vss}
C {devices/capa.sym} -500 800 0 0 {name=Cwire_holdb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -500 770 0 0 {name=l205 lab=holdb}
C {devices/lab_pin.sym} -500 830 0 0 {name=l206 lab=vss}
C {devices/capa.sym} -400 800 0 0 {name=Cwire_fire m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -400 770 0 0 {name=l207 lab=fire}
C {devices/lab_pin.sym} -400 830 0 0 {name=l208 lab=vss}
C {devices/capa.sym} -300 800 0 0 {name=Cwire_left m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -300 770 0 0 {name=l209 lab=left}
C {devices/lab_pin.sym} -300 830 0 0 {name=l210 lab=vss}
C {devices/capa.sym} -200 800 0 0 {name=Cwire_right m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -200 770 0 0 {name=l211 lab=right}
C {devices/lab_pin.sym} -200 830 0 0 {name=l212 lab=vss}
C {devices/capa.sym} -100 800 0 0 {name=Cwire_latchp m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -100 770 0 0 {name=l213 lab=latchp}
C {devices/lab_pin.sym} -100 830 0 0 {name=l214 lab=vss}
C {devices/capa.sym} 0 800 0 0 {name=Cwire_latchn m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 0 770 0 0 {name=l215 lab=latchn}
C {devices/lab_pin.sym} 0 830 0 0 {name=l216 lab=vss}
C {devices/capa.sym} 100 800 0 0 {name=Cwire_tail m=1 value=3f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 100 770 0 0 {name=l217 lab=tail}
C {devices/lab_pin.sym} 100 830 0 0 {name=l218 lab=vss}
C {devices/capa.sym} 200 800 0 0 {name=Cwire_dec m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 770 0 0 {name=l219 lab=dec}
C {devices/lab_pin.sym} 200 830 0 0 {name=l220 lab=vss}
C {devices/capa.sym} 300 800 0 0 {name=Cwire_decb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 770 0 0 {name=l221 lab=decb}
C {devices/lab_pin.sym} 300 830 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} -1320 310 0 1 {name=l223 lab=strobed}
C {devices/lab_pin.sym} -1040 310 0 0 {name=l224 lab=movein}
C {devices/lab_pin.sym} -880 310 0 0 {name=l225 lab=strobed}
C {devices/lab_pin.sym} -360 310 0 1 {name=l226 lab=slow4}
C {sky130_fd_pr/pfet_01v8.sym} -700 520 0 0 {name=M43p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 490 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} -680 520 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 620 0 0 {name=M43n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 620 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} -680 650 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} -720 570 0 0 {name=l231 lab=slow4}
C {sky130_fd_pr/pfet_01v8.sym} -540 520 0 0 {name=M44p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 490 0 0 {name=l232 lab=vdd}
C {devices/lab_pin.sym} -520 520 0 1 {name=l233 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -540 620 0 0 {name=M44n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 620 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} -520 650 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -380 520 0 0 {name=M45p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 490 0 0 {name=l236 lab=vdd}
C {devices/lab_pin.sym} -360 520 0 1 {name=l237 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -380 620 0 0 {name=M45n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -360 620 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} -360 650 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -220 520 0 0 {name=M46p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 490 0 0 {name=l240 lab=vdd}
C {devices/lab_pin.sym} -200 520 0 1 {name=l241 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -220 620 0 0 {name=M46n L=1.2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 620 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} -200 650 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} -200 570 0 1 {name=l244 lab=slow8}
C {sky130_fd_pr/pfet_01v8.sym} -40 460 0 0 {name=M32pa L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 460 0 0 {name=l245 lab=strobed}
C {devices/lab_pin.sym} -20 430 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} -20 460 0 1 {name=l247 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -40 560 0 0 {name=M32pb L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 560 0 0 {name=l248 lab=slow8}
C {devices/lab_pin.sym} -20 560 0 1 {name=l249 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -40 660 0 0 {name=M32na L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 660 0 0 {name=l250 lab=strobed}
C {devices/lab_pin.sym} -20 660 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} -20 690 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 660 0 0 {name=M32nb L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 660 0 0 {name=l253 lab=slow8}
C {devices/lab_pin.sym} 120 660 0 1 {name=l254 lab=vss}
C {devices/lab_pin.sym} 120 690 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 50 610 0 1 {name=l256 lab=movein}
