v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vdd dir=inout}
L 7 130 -130 150 -130 {}
T {vdd} 125 -134 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=phi1 dir=in}
L 4 -150 -130 -130 -130 {}
T {phi1} -125 -134 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=thru0 dir=out}
L 4 130 -110 150 -110 {}
T {thru0} 125 -114 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=phi1b dir=in}
L 4 -150 -110 -130 -110 {}
T {phi1b} -125 -114 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=thru0b dir=out}
L 4 130 -90 150 -90 {}
T {thru0b} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=phi2 dir=in}
L 4 -150 -90 -130 -90 {}
T {phi2} -125 -94 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=cross0 dir=out}
L 4 130 -70 150 -70 {}
T {cross0} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=cross0b dir=out}
L 4 130 -50 150 -50 {}
T {cross0b} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=phi2b dir=in}
L 4 -150 -70 -130 -70 {}
T {phi2b} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=w0 dir=in}
L 4 -150 -50 -130 -50 {}
T {w0} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=park0 dir=out}
L 4 130 -30 150 -30 {}
T {park0} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=w1 dir=in}
L 4 -150 -30 -130 -30 {}
T {w1} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=park0b dir=out}
L 4 130 -10 150 -10 {}
T {park0b} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=thru1 dir=out}
L 4 130 10 150 10 {}
T {thru1} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=sgn dir=in}
L 4 -150 -10 -130 -10 {}
T {sgn} -125 -14 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=thru1b dir=out}
L 4 130 30 150 30 {}
T {thru1b} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=cross1 dir=out}
L 4 130 50 150 50 {}
T {cross1} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=cross1b dir=out}
L 4 130 70 150 70 {}
T {cross1b} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=park1 dir=out}
L 4 130 90 150 90 {}
T {park1} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=park1b dir=out}
L 4 130 110 150 110 {}
T {park1b} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=vss dir=inout}
L 7 130 130 150 130 {}
T {vss} 125 126 0 1 0.2 0.2 {}
