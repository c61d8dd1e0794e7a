v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 120 130 120 130 -120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=outp dir=in}
L 4 -150 -110 -130 -110 {}
T {outp} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=outn dir=in}
L 4 -150 -90 -130 -90 {}
T {outn} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=thp dir=in}
L 4 -150 -70 -130 -70 {}
T {thp} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=thn dir=in}
L 4 -150 -50 -130 -50 {}
T {thn} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vcm dir=in}
L 4 -150 -30 -130 -30 {}
T {vcm} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=phi1 dir=in}
L 4 -150 -10 -130 -10 {}
T {phi1} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=phi1b dir=in}
L 4 -150 10 -130 10 {}
T {phi1b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=phi2 dir=in}
L 4 -150 30 -130 30 {}
T {phi2} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=phi2b dir=in}
L 4 -150 50 -130 50 {}
T {phi2b} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=phi2e dir=in}
L 4 -150 70 -130 70 {}
T {phi2e} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=phi2eb dir=in}
L 4 -150 90 -130 90 {}
T {phi2eb} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=strobe dir=in}
L 4 -150 110 -130 110 {}
T {strobe} -125 106 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=dec dir=out}
L 4 130 -110 150 -110 {}
T {dec} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=decb dir=out}
L 4 130 -90 150 -90 {}
T {decb} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vdd dir=inout}
L 7 130 -70 150 -70 {}
T {vdd} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vss dir=inout}
L 7 130 -50 150 -50 {}
T {vss} 125 -54 0 1 0.2 0.2 {}
