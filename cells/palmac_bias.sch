v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias with cascode and cmfb references} -160 -520 0 0 0.4 0.4 {}
T {start-up} 40 -460 0 0 0.3 0.3 {}
T {constant-gm core} 360 -460 0 0 0.3 0.3 {}
T {nmos cascode} 680 -460 0 0 0.3 0.3 {}
T {pmos cascode} 840 -460 0 0 0.3 0.3 {}
T {cmfb reference} 1000 -460 0 0 0.3 0.3 {}
T {MS1, MS4, MS5: weak pull-up, about 1 uA} -100 30 0 0 0.2 0.2 {}
T {MS2: as MN1} -100 50 0 0 0.2 0.2 {}
T {MS3: off once vbn is up} -100 70 0 0 0.2 0.2 {}
T {MP1: pmos diode, 1/40 of a top source} 300 30 0 0 0.2 0.2 {}
T {MP2: as MP1} 300 50 0 0 0.2 0.2 {}
T {MN1: nmos diode, 1/40 of the tail} 300 70 0 0 0.2 0.2 {}
T {MN2: 4x the diode} 300 90 0 0 0.2 0.2 {}
T {R1: sets gm of MN1 near 1/R1} 300 110 0 0 0.2 0.2 {}
T {MP4: as MP1} 640 30 0 0 0.2 0.2 {}
T {MN4: density of the nmos cascodes} 640 50 0 0 0.2 0.2 {}
T {R2: sink drain held 0.13 to 0.18 V above vss} 640 70 0 0 0.2 0.2 {}
T {MN5: as MN1} 640 90 0 0 0.2 0.2 {}
T {MP5: at the cascodes' density, so the drop on R3 alone sets the top sources' Vds} 640 110 0 0 0.2 0.2 {}
T {R3: top-source drain held 0.14 to 0.22 V below vdd} 640 130 0 0 0.2 0.2 {}
T {MR1: replica top source, 1/20} 960 30 0 0 0.2 0.2 {}
T {MR2: replica pmos cascode} 960 50 0 0 0.2 0.2 {}
T {MR3: replica input device, keeps the tail drain low} 960 70 0 0 0.2 0.2 {}
T {MR4: replica tail} 960 90 0 0 0.2 0.2 {}
T {MR5: replica nmos cascode} 960 110 0 0 0.2 0.2 {}
T {MR6: fixed sink replica} 960 130 0 0 0.2 0.2 {}
T {MR7: steered sink replica, diode through MR5} 960 150 0 0 0.2 0.2 {}
T {CR1: holds vbcm against the cmfb kicks} 960 170 0 0 0.2 0.2 {}
T {wire-load estimates: 20 fF on each bias line,
about 150 um of metal2 to the OTA and CMFB} -100 270 0 0 0.2 0.2 {}
N 40 -400 100 -400 {lab=vdd}
N 100 -400 240 -400 {lab=vdd}
N 240 -400 400 -400 {lab=vdd}
N 400 -400 560 -400 {lab=vdd}
N 560 -400 720 -400 {lab=vdd}
N 720 -400 880 -400 {lab=vdd}
N 880 -400 1040 -400 {lab=vdd}
N 40 0 100 0 {lab=vss}
N 100 0 400 0 {lab=vss}
N 400 0 560 0 {lab=vss}
N 560 0 720 0 {lab=vss}
N 720 0 880 0 {lab=vss}
N 880 0 1040 0 {lab=vss}
N 1040 0 1080 0 {lab=vss}
N 1080 0 1200 0 {lab=vss}
N 100 -400 100 -370 {lab=vdd}
N 30 -340 60 -340 {lab=vss}
N 100 -340 130 -340 {lab=vdd}
N 100 -310 100 -290 {lab=pull2}
N 30 -260 60 -260 {lab=vss}
N 100 -260 130 -260 {lab=vdd}
N 100 -230 100 -210 {lab=pull1}
N 30 -180 60 -180 {lab=vss}
N 100 -180 130 -180 {lab=vdd}
N 100 -150 100 -130 {lab=kick}
N 100 -130 100 -90 {lab=kick}
N 100 -130 200 -130 {lab=kick}
N 30 -60 60 -60 {lab=vbn}
N 100 -60 130 -60 {lab=vss}
N 100 -30 100 0 {lab=vss}
N 240 -400 240 -160 {lab=vdd}
N 240 -130 270 -130 {lab=vss}
N 240 -100 240 -70 {lab=vbn}
N 400 -400 400 -370 {lab=vdd}
N 370 -340 400 -340 {lab=vdd}
N 400 -310 400 -290 {lab=vbp}
N 400 -290 400 -230 {lab=vbp}
N 440 -340 440 -290 {lab=vbp}
N 400 -290 440 -290 {lab=vbp}
N 440 -340 520 -340 {lab=vbp}
N 330 -200 360 -200 {lab=vbn}
N 400 -200 430 -200 {lab=vss}
N 400 -170 400 -140 {lab=degen}
N 420 -110 450 -110 {lab=vss}
N 400 -80 400 0 {lab=vss}
N 560 -400 560 -370 {lab=vdd}
N 560 -340 590 -340 {lab=vdd}
N 560 -310 560 -250 {lab=vbn}
N 560 -250 560 -230 {lab=vbn}
N 600 -250 600 -200 {lab=vbn}
N 560 -250 600 -250 {lab=vbn}
N 530 -200 560 -200 {lab=vss}
N 560 -170 560 0 {lab=vss}
N 720 -400 720 -370 {lab=vdd}
N 650 -340 680 -340 {lab=vbp}
N 720 -340 750 -340 {lab=vdd}
N 720 -310 720 -280 {lab=vbcn}
N 720 -280 720 -250 {lab=vbcn}
N 720 -250 720 -230 {lab=vbcn}
N 680 -250 680 -200 {lab=vbcn}
N 680 -250 720 -250 {lab=vbcn}
N 720 -200 750 -200 {lab=vss}
N 720 -170 720 -140 {lab=nshift}
N 740 -110 770 -110 {lab=vss}
N 720 -80 720 0 {lab=vss}
N 900 -370 930 -370 {lab=vss}
N 880 -340 880 -310 {lab=pshift}
N 880 -280 910 -280 {lab=vdd}
N 880 -250 880 -230 {lab=vbcp}
N 880 -230 880 -180 {lab=vbcp}
N 840 -280 840 -230 {lab=vbcp}
N 840 -230 880 -230 {lab=vbcp}
N 810 -150 840 -150 {lab=vbn}
N 880 -150 910 -150 {lab=vss}
N 880 -120 880 0 {lab=vss}
N 1040 -400 1040 -370 {lab=vdd}
N 970 -340 1000 -340 {lab=vbp}
N 1040 -340 1070 -340 {lab=vdd}
N 1040 -310 1040 -290 {lab=rfold}
N 1040 -290 1040 -280 {lab=rfold}
N 1040 -290 1200 -290 {lab=rfold}
N 1200 -290 1200 -260 {lab=rfold}
N 970 -250 1000 -250 {lab=vbcp}
N 1040 -250 1070 -250 {lab=vdd}
N 1040 -220 1040 -200 {lab=vbcm}
N 1040 -220 1100 -220 {lab=vbcm}
N 970 -170 1000 -170 {lab=vbcn}
N 1040 -170 1070 -170 {lab=vss}
N 1040 -140 1040 -110 {lab=rsink}
N 1040 -110 1040 -90 {lab=rsink}
N 1040 -110 1080 -110 {lab=rsink}
N 1080 -110 1080 -90 {lab=rsink}
N 970 -60 1000 -60 {lab=vbn}
N 1040 -60 1060 -60 {lab=vss}
N 1060 -60 1080 -60 {lab=vss}
N 1040 -30 1040 0 {lab=vss}
N 1120 -60 1150 -60 {lab=vbcm}
N 1080 -30 1080 0 {lab=vss}
N 1130 -230 1160 -230 {lab=vbcn}
N 1200 -230 1230 -230 {lab=vss}
N 1200 -200 1200 -150 {lab=rtail}
N 1130 -120 1160 -120 {lab=vbn}
N 1200 -120 1230 -120 {lab=vss}
N 1200 -90 1200 0 {lab=vss}
C {devices/opin.sym} -120 -400 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -120 -370 0 0 {name=p2 lab=vbcn}
C {devices/opin.sym} -120 -340 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -120 -310 0 0 {name=p4 lab=vbcp}
C {devices/opin.sym} -120 -280 0 0 {name=p5 lab=vbcm}
C {devices/iopin.sym} -120 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -120 -220 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -340 0 0 {name=MS5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 30 -340 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 -340 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -260 0 0 {name=MS4 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 30 -260 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 -260 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 -180 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 30 -180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 130 -180 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 150 -130 3 0 {name=l9 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=MS2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 30 -60 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 130 -60 2 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 -130 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -130 2 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -70 2 0 {name=l13 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 420 -340 0 1 {name=MP1 L=0.67 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -340 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -340 1 0 {name=l15 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 380 -200 0 0 {name=MN2 L=1 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 330 -200 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 430 -200 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -110 2 0 {name=R1 W=1 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 450 -110 2 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -340 0 0 {name=MP2 L=0.67 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 -340 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 1 {name=MN1 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -250 2 0 {name=l20 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MP4 L=0.67 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 -340 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 750 -340 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -280 2 0 {name=l24 sig_type=std_logic lab=vbcn}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN4 L=0.5 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 750 -200 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -110 2 0 {name=R2 W=1 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 770 -110 2 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 -370 2 0 {name=R3 W=1 L=96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 930 -370 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 -280 0 0 {name=MP5 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 910 -280 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -230 2 0 {name=l29 sig_type=std_logic lab=vbcp}
C {sky130_fd_pr/nfet_01v8.sym} 860 -150 0 0 {name=MN5 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 810 -150 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 910 -150 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -340 0 0 {name=MR1 L=0.67 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -340 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1070 -340 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -290 3 0 {name=l34 sig_type=std_logic lab=rfold}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -250 0 0 {name=MR2 L=0.35 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -250 0 0 {name=l35 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 1070 -250 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -220 2 0 {name=l37 sig_type=std_logic lab=vbcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -190 0 0 {name=CR1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -160 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -170 0 0 {name=MR5 L=0.5 W=4.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -170 0 0 {name=l39 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 1070 -170 2 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 -110 1 0 {name=l41 sig_type=std_logic lab=rsink}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 0 {name=MR6 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -60 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 -60 3 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 1 {name=MR7 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -60 2 0 {name=l44 sig_type=std_logic lab=vbcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 -230 0 0 {name=MR3 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1130 -230 0 0 {name=l45 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 1230 -230 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 -175 2 0 {name=l47 sig_type=std_logic lab=rtail}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -120 0 0 {name=MR4 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1130 -120 0 0 {name=l48 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1230 -120 2 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 170 0 0 {name=Cwire_vbn m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 200 140 2 0 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 200 200 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 170 0 0 {name=Cwire_vbcn m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 140 2 0 {name=l52 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 300 200 2 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 170 0 0 {name=Cwire_vbp m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 400 140 2 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 400 200 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 170 0 0 {name=Cwire_vbcp m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 500 140 2 0 {name=l56 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 500 200 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 170 0 0 {name=Cwire_vbcm m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 140 2 0 {name=l58 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 600 200 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -290 2 0 {name=l60 sig_type=std_logic lab=pull2}
C {devices/lab_pin.sym} 100 -210 2 0 {name=l61 sig_type=std_logic lab=pull1}
C {devices/lab_pin.sym} 400 -140 2 0 {name=l62 sig_type=std_logic lab=degen}
C {devices/lab_pin.sym} 720 -140 2 0 {name=l63 sig_type=std_logic lab=nshift}
C {devices/lab_pin.sym} 880 -310 2 0 {name=l64 sig_type=std_logic lab=pshift}
