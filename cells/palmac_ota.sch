v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {folded cascode, nmos input, chopped} -180 -720 0 0 0.4 0.4 {}
T {input pair: W L 60 um2 for 1 mV sigma} 380 -220 0 0 0.2 0.2 {}
T {tail: 40x the bias diode} 520 60 0 0 0.2 0.2 {}
T {top sources: 480/0.67 for 0.13 V of Vdsat at 1.6 V and 85 C; at L 1 the same W/L puts up to 0.7 pF of Cgd on the folding node} 240 -580 0 0 0.2 0.2 {}
T {as M4} 860 -580 0 0 0.2 0.2 {}
T {pmos cascodes: 144/0.35 for about 80 mV of Vdsat at the top of the swing} 240 -290 0 0 0.2 0.2 {}
T {as M6} 860 -290 0 0 0.2 0.2 {}
T {nmos cascodes: 90/0.5, so with the sinks they fit in the 0.28 V below the bottom of the swing} 240 -130 0 0 0.2 0.2 {}
T {as M8} 860 -130 0 0 0.2 0.2 {}
T {fixed half of the sinks: 80/1, about 0.12 V of Vdsat at 1.6 V and 85 C} 160 60 0 0 0.2 0.2 {}
T {steered half, nominal gate vbcm} -200 60 0 0 0.2 0.2 {}
T {as M10} 940 60 0 0 0.2 0.2 {}
T {as M12} 1220 60 0 0 0.2 0.2 {}
T {wire-load estimates: outputs 20 fF to the array and comparator, folding nodes 8 fF, chop lines 10 fF, pair gates 5 fF,
cmfb line 10 fF, tail 5 fF, sinks 4 fF} -180 120 0 0 0.2 0.2 {}
T {MOSP, MOSN, MOXP, MOXN: output chopper at the cascode sources, which chops the pair and the top sources.
72/0.15 takes about 9 mV of the stack's headroom at 170 uA} 300 -680 0 0 0.2 0.2 {}
T {chop drivers and input chopper, near vcm} -1140 -780 0 0 0.3 0.3 {}
T {MDSP, MDSN, MDXP, MDXN: 36/18 um inverters, so a chop line sees about 55 fF
and the switch gates get sharp edges inside the phase gap} -1140 -740 0 0 0.2 0.2 {}
T {MSPN to MXNP: transmission gates of nfet_01v8_lvt 72/0.15 and pfet_01v8_lvt 72/0.35, each pfet in a well
on its x side, about 0.2 kohm near vcm at ss_cold, so the pole at the pair gates stays near 2 GHz} -1140 100 0 0 0.2 0.2 {}
N -100 -600 220 -600 {lab=vdd}
N 220 -600 980 -600 {lab=vdd}
N 980 -600 1300 -600 {lab=vdd}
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
N 220 -600 220 -570 {lab=vdd}
N 150 -540 180 -540 {lab=vbp}
N 220 -540 250 -540 {lab=vdd}
N 220 -510 220 -480 {lab=fold_p}
N 220 -480 220 -430 {lab=fold_p}
N 220 -480 380 -480 {lab=fold_p}
N 380 -480 480 -480 {lab=fold_p}
N 480 -480 480 -320 {lab=fold_p}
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
N 980 -600 980 -570 {lab=vdd}
N 1020 -540 1050 -540 {lab=vbp}
N 950 -540 980 -540 {lab=vdd}
N 980 -510 980 -480 {lab=fold_n}
N 980 -480 980 -430 {lab=fold_n}
N 820 -480 980 -480 {lab=fold_n}
N 720 -480 820 -480 {lab=fold_n}
N 720 -480 720 -320 {lab=fold_n}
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
N 220 -370 220 -330 {lab=cas_p}
N 220 -330 220 -290 {lab=cas_p}
N 220 -330 260 -330 {lab=cas_p}
N 150 -400 180 -400 {lab=cross}
N 220 -400 250 -400 {lab=vdd}
N 980 -370 980 -330 {lab=cas_n}
N 980 -330 980 -290 {lab=cas_n}
N 940 -330 980 -330 {lab=cas_n}
N 1020 -400 1050 -400 {lab=cross}
N 950 -400 980 -400 {lab=vdd}
N 480 -480 540 -480 {lab=fold_p}
N 540 -480 540 -430 {lab=fold_p}
N 540 -370 540 -340 {lab=cas_n}
N 510 -400 540 -400 {lab=vdd}
N 580 -400 600 -400 {lab=straight}
N 600 -400 620 -400 {lab=straight}
N 660 -480 720 -480 {lab=fold_n}
N 660 -480 660 -430 {lab=fold_n}
N 660 -370 660 -340 {lab=cas_p}
N 660 -400 690 -400 {lab=vdd}
N -1080 -680 -1080 -650 {lab=vdd}
N -1080 -490 -1080 -460 {lab=vss}
N -1080 -590 -1080 -570 {lab=straight}
N -1080 -570 -1080 -550 {lab=straight}
N -1080 -570 -1020 -570 {lab=straight}
N -1120 -620 -1120 -570 {lab=chopb}
N -1120 -570 -1120 -520 {lab=chopb}
N -1160 -570 -1120 -570 {lab=chopb}
N -1080 -620 -1050 -620 {lab=vdd}
N -1080 -520 -1050 -520 {lab=vss}
N -700 -680 -700 -650 {lab=vdd}
N -700 -490 -700 -460 {lab=vss}
N -700 -590 -700 -570 {lab=cross}
N -700 -570 -700 -550 {lab=cross}
N -700 -570 -640 -570 {lab=cross}
N -740 -620 -740 -570 {lab=chop}
N -740 -570 -740 -520 {lab=chop}
N -780 -570 -740 -570 {lab=chop}
N -700 -620 -670 -620 {lab=vdd}
N -700 -520 -670 -520 {lab=vss}
N -1080 -400 -1080 -370 {lab=x_p}
N -1080 -400 -980 -400 {lab=x_p}
N -980 -400 -880 -400 {lab=x_p}
N -880 -400 -880 -370 {lab=x_p}
N -1080 -310 -1080 -280 {lab=g_p}
N -1080 -280 -980 -280 {lab=g_p}
N -980 -280 -880 -280 {lab=g_p}
N -880 -310 -880 -280 {lab=g_p}
N -1150 -340 -1120 -340 {lab=straight}
N -1080 -340 -1050 -340 {lab=vss}
N -950 -340 -920 -340 {lab=cross}
N -880 -340 -850 -340 {lab=x_p}
N -640 -400 -640 -370 {lab=x_n}
N -640 -400 -540 -400 {lab=x_n}
N -540 -400 -440 -400 {lab=x_n}
N -440 -400 -440 -370 {lab=x_n}
N -640 -310 -640 -280 {lab=g_n}
N -640 -280 -540 -280 {lab=g_n}
N -540 -280 -440 -280 {lab=g_n}
N -440 -310 -440 -280 {lab=g_n}
N -710 -340 -680 -340 {lab=straight}
N -640 -340 -610 -340 {lab=vss}
N -510 -340 -480 -340 {lab=cross}
N -440 -340 -410 -340 {lab=x_n}
N -1080 -220 -1080 -190 {lab=x_p}
N -1080 -220 -980 -220 {lab=x_p}
N -980 -220 -880 -220 {lab=x_p}
N -880 -220 -880 -190 {lab=x_p}
N -1080 -130 -1080 -100 {lab=g_n}
N -1080 -100 -980 -100 {lab=g_n}
N -980 -100 -880 -100 {lab=g_n}
N -880 -130 -880 -100 {lab=g_n}
N -1150 -160 -1120 -160 {lab=cross}
N -1080 -160 -1050 -160 {lab=vss}
N -950 -160 -920 -160 {lab=straight}
N -880 -160 -850 -160 {lab=x_p}
N -640 -220 -640 -190 {lab=x_n}
N -640 -220 -540 -220 {lab=x_n}
N -540 -220 -440 -220 {lab=x_n}
N -440 -220 -440 -190 {lab=x_n}
N -640 -130 -640 -100 {lab=g_p}
N -640 -100 -540 -100 {lab=g_p}
N -540 -100 -440 -100 {lab=g_p}
N -440 -130 -440 -100 {lab=g_p}
N -710 -160 -680 -160 {lab=cross}
N -640 -160 -610 -160 {lab=vss}
N -510 -160 -480 -160 {lab=straight}
N -440 -160 -410 -160 {lab=x_n}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l35 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 800 -120 2 0 {name=l36 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 340 -200 2 0 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l39 sig_type=std_logic lab=cmfb}
C {devices/ipin.sym} -300 -460 0 0 {name=p1 lab=x_p}
C {devices/ipin.sym} -300 -430 0 0 {name=p2 lab=x_n}
C {devices/opin.sym} -300 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 -370 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 -340 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=vbcn}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=vbcp}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vss}
C {devices/lab_pin.sym} -100 -600 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -540 0 0 {name=M4 L=0.67 W=480 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -540 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 250 -540 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 380 -450 0 0 {name=Cwire_fold_p m=1 value=8f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 380 -420 2 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M6 L=0.35 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -260 0 0 {name=l6 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 250 -260 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 300 -170 0 0 {name=Cwire_outp m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 300 -140 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=M8 L=0.5 W=90 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -140 0 0 {name=l9 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 250 -140 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 40 -20 0 0 {name=Cwire_sink_p m=1 value=4f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 0 {name=M10 L=1 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -20 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 250 -20 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -20 0 0 {name=M12 L=1 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} -150 10 0 0 {name=Cwire_cmfb m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -50 -20 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -120 0 0 {name=M1 L=0.5 W=120 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 510 -120 2 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 -120 0 1 {name=M2 L=0.5 W=120 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 690 -120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 -30 0 0 {name=Cwire_tail m=1 value=5f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 580 -20 0 0 {name=M3 L=1 W=320 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 -20 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 630 -20 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -540 0 1 {name=M5 L=0.67 W=480 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -540 2 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 950 -540 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 820 -450 0 0 {name=Cwire_fold_n m=1 value=8f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -260 0 1 {name=M7 L=0.35 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -260 2 0 {name=l21 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 950 -260 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 900 -170 0 0 {name=Cwire_outn m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 1 {name=M9 L=0.5 W=90 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -140 2 0 {name=l24 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 950 -140 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1160 -20 0 0 {name=Cwire_sink_n m=1 value=4f footprint=1206 device="wire load estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 1 {name=M11 L=1 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -20 2 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 950 -20 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -20 0 1 {name=M13 L=1 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -20 2 0 {name=l28 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1250 -20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -320 2 0 {name=l30 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l31 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 600 -60 3 0 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -80 -50 0 0 {name=l33 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 1280 -50 2 0 {name=l34 sig_type=std_logic lab=sink_n}
C {devices/ipin.sym} -300 -310 0 0 {name=p12 lab=chop}
C {devices/ipin.sym} -300 -280 0 0 {name=p13 lab=chopb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MOSP L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -400 0 0 {name=l40 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} 250 -400 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 -330 2 0 {name=l42 sig_type=std_logic lab=cas_p}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 1 {name=MOSN L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -400 2 0 {name=l43 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} 950 -400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -330 0 0 {name=l45 sig_type=std_logic lab=cas_n}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 1 {name=MOXP L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 510 -400 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -340 3 0 {name=l47 sig_type=std_logic lab=cas_n}
C {devices/lab_pin.sym} 600 -400 1 0 {name=l48 sig_type=std_logic lab=straight}
C {sky130_fd_pr/pfet_01v8.sym} 640 -400 0 0 {name=MOXN L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 690 -400 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -340 3 0 {name=l50 sig_type=std_logic lab=cas_p}
C {sky130_fd_pr/pfet_01v8.sym} -1100 -620 0 0 {name=MDSP L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1100 -520 0 0 {name=MDSN L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -680 1 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1080 -460 3 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1020 -570 2 0 {name=l53 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} -1160 -570 0 0 {name=l54 sig_type=std_logic lab=chopb}
C {devices/lab_pin.sym} -1050 -620 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1050 -520 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -720 -620 0 0 {name=MDXP L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -720 -520 0 0 {name=MDXN L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 -680 1 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 -460 3 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -640 -570 2 0 {name=l59 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} -780 -570 0 0 {name=l60 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} -670 -620 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -670 -520 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -340 0 0 {name=MSPN L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -340 0 0 {name=MSPP L=0.35 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 -400 1 0 {name=l63 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} -980 -280 3 0 {name=l64 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} -1150 -340 0 0 {name=l65 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} -1050 -340 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -950 -340 0 0 {name=l67 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} -850 -340 2 0 {name=l68 sig_type=std_logic lab=x_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -340 0 0 {name=MSNN L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -340 0 0 {name=MSNP L=0.35 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -540 -400 1 0 {name=l69 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} -540 -280 3 0 {name=l70 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} -710 -340 0 0 {name=l71 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} -610 -340 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -510 -340 0 0 {name=l73 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} -410 -340 2 0 {name=l74 sig_type=std_logic lab=x_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -160 0 0 {name=MXPN L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -160 0 0 {name=MXPP L=0.35 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -980 -220 1 0 {name=l75 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} -980 -100 3 0 {name=l76 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} -1150 -160 0 0 {name=l77 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} -1050 -160 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -950 -160 0 0 {name=l79 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} -850 -160 2 0 {name=l80 sig_type=std_logic lab=x_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -160 0 0 {name=MXNN L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -160 0 0 {name=MXNP L=0.35 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -540 -220 1 0 {name=l81 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} -540 -100 3 0 {name=l82 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} -710 -160 0 0 {name=l83 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} -610 -160 2 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -510 -160 0 0 {name=l85 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} -410 -160 2 0 {name=l86 sig_type=std_logic lab=x_n}
C {devices/capa.sym} -1100 20 0 0 {name=Cwire_straight m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -1100 -10 2 0 {name=l87 sig_type=std_logic lab=straight}
C {devices/lab_pin.sym} -1100 50 2 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} -960 20 0 0 {name=Cwire_cross m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -960 -10 2 0 {name=l89 sig_type=std_logic lab=cross}
C {devices/lab_pin.sym} -960 50 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} -820 20 0 0 {name=Cwire_gate_p m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -820 -10 2 0 {name=l91 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} -820 50 2 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} -680 20 0 0 {name=Cwire_gate_n m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} -680 -10 2 0 {name=l93 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} -680 50 2 0 {name=l94 sig_type=std_logic lab=vss}
