v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=clk dir=in}
L 4 -150 -140 -130 -140 {}
T {clk} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=cmp_en dir=in}
L 4 -150 -120 -130 -120 {}
T {cmp_en} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=rst_int dir=in}
L 4 -150 -100 -130 -100 {}
T {rst_int} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=rst_n dir=in}
L 4 -150 -80 -130 -80 {}
T {rst_n} -125 -84 0 0 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=phi1e dir=out}
L 4 130 -140 150 -140 {}
T {phi1e} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=phi1 dir=out}
L 4 130 -120 150 -120 {}
T {phi1} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=phi1b dir=out}
L 4 130 -100 150 -100 {}
T {phi1b} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=phi2e dir=out}
L 4 130 -80 150 -80 {}
T {phi2e} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=phi2 dir=out}
L 4 130 -60 150 -60 {}
T {phi2} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=phi2b dir=out}
L 4 130 -40 150 -40 {}
T {phi2b} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=strobe dir=out}
L 4 130 -20 150 -20 {}
T {strobe} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=seqclk dir=out}
L 4 130 0 150 0 {}
T {seqclk} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=rst dir=out}
L 4 130 20 150 20 {}
T {rst} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=rstb dir=out}
L 4 130 40 150 40 {}
T {rstb} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=chop dir=out}
L 4 130 60 150 60 {}
T {chop} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=chopb dir=out}
L 4 130 80 150 80 {}
T {chopb} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=phi2eb dir=out}
L 4 130 100 150 100 {}
T {phi2eb} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=vdd dir=inout}
L 7 130 120 150 120 {}
T {vdd} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=vss dir=inout}
L 7 130 140 150 140 {}
T {vss} 125 136 0 1 0.2 0.2 {}
