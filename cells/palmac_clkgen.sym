v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -76.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=clk dir=in}
L 4 -150 -130 -130 -130 {}
T {clk} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=cmp_en dir=in}
L 4 -150 -110 -130 -110 {}
T {cmp_en} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=rst_int dir=in}
L 4 -150 -90 -130 -90 {}
T {rst_int} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=rst_n dir=in}
L 4 -150 -70 -130 -70 {}
T {rst_n} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=phi1e dir=out}
L 4 130 -130 150 -130 {}
T {phi1e} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=phi1 dir=out}
L 4 130 -110 150 -110 {}
T {phi1} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=phi1b dir=out}
L 4 130 -90 150 -90 {}
T {phi1b} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=phi2e dir=out}
L 4 130 -70 150 -70 {}
T {phi2e} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=phi2 dir=out}
L 4 130 -50 150 -50 {}
T {phi2} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=phi2b dir=out}
L 4 130 -30 150 -30 {}
T {phi2b} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=strobe dir=out}
L 4 130 -10 150 -10 {}
T {strobe} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=seqclk dir=out}
L 4 130 10 150 10 {}
T {seqclk} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=rst dir=out}
L 4 130 30 150 30 {}
T {rst} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=rstb dir=out}
L 4 130 50 150 50 {}
T {rstb} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=chop dir=out}
L 4 130 70 150 70 {}
T {chop} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=chopb dir=out}
L 4 130 90 150 90 {}
T {chopb} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=vdd dir=inout}
L 7 130 110 150 110 {}
T {vdd} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=vss dir=inout}
L 7 130 130 150 130 {}
T {vss} 125 126 0 1 0.2 0.2 {}
