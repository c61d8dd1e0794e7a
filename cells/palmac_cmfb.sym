v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=outp dir=in}
L 4 -150 -70 -130 -70 {}
T {outp} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=outn dir=in}
L 4 -150 -50 -130 -50 {}
T {outn} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vcm dir=in}
L 4 -150 -30 -130 -30 {}
T {vcm} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vbcm dir=in}
L 4 -150 -10 -130 -10 {}
T {vbcm} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=cmfb dir=out}
L 4 130 -70 150 -70 {}
T {cmfb} 125 -74 0 1 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=phi1 dir=in}
L 4 -150 10 -130 10 {}
T {phi1} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=phi1b dir=in}
L 4 -150 30 -130 30 {}
T {phi1b} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=phi2 dir=in}
L 4 -150 50 -130 50 {}
T {phi2} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=phi2b dir=in}
L 4 -150 70 -130 70 {}
T {phi2b} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
