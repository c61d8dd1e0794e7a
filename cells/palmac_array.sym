v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -212 0 0 0.2 0.2 {}
P 4 5 130 -200 -130 -200 -130 200 130 200 130 -200 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=vcm dir=in}
L 4 -150 -190 -130 -190 {}
T {vcm} -125 -194 0 0 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=x_p dir=inout}
L 7 130 -190 150 -190 {}
T {x_p} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=x_n dir=inout}
L 7 130 -170 150 -170 {}
T {x_n} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=outp dir=inout}
L 7 130 -150 150 -150 {}
T {outp} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=outn dir=inout}
L 7 130 -130 150 -130 {}
T {outn} 125 -134 0 1 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=phi1e dir=in}
L 4 -150 -170 -130 -170 {}
T {phi1e} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=phi2e dir=in}
L 4 -150 -150 -130 -150 {}
T {phi2e} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=rst dir=in}
L 4 -150 -130 -130 -130 {}
T {rst} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=rstb dir=in}
L 4 -150 -110 -130 -110 {}
T {rstb} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=inp[0:7] dir=in}
L 4 -150 -90 -130 -90 {}
T {inp[0:7]} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=inn[0:7] dir=in}
L 4 -150 -70 -130 -70 {}
T {inn[0:7]} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=phi2eb dir=in}
L 4 -150 -50 -130 -50 {}
T {phi2eb} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=thru0[0:7] dir=in}
L 4 -150 -30 -130 -30 {}
T {thru0[0:7]} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=thru0b[0:7] dir=in}
L 4 -150 -10 -130 -10 {}
T {thru0b[0:7]} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=cross0[0:7] dir=in}
L 4 -150 10 -130 10 {}
T {cross0[0:7]} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=cross0b[0:7] dir=in}
L 4 -150 30 -130 30 {}
T {cross0b[0:7]} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=park0[0:7] dir=in}
L 4 -150 50 -130 50 {}
T {park0[0:7]} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=park0b[0:7] dir=in}
L 4 -150 70 -130 70 {}
T {park0b[0:7]} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=thru1[0:7] dir=in}
L 4 -150 90 -130 90 {}
T {thru1[0:7]} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=thru1b[0:7] dir=in}
L 4 -150 110 -130 110 {}
T {thru1b[0:7]} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=cross1[0:7] dir=in}
L 4 -150 130 -130 130 {}
T {cross1[0:7]} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=cross1b[0:7] dir=in}
L 4 -150 150 -130 150 {}
T {cross1b[0:7]} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=park1[0:7] dir=in}
L 4 -150 170 -130 170 {}
T {park1[0:7]} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=park1b[0:7] dir=in}
L 4 -150 190 -130 190 {}
T {park1b[0:7]} -125 186 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vdd dir=inout}
L 7 130 -110 150 -110 {}
T {vdd} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vss dir=inout}
L 7 130 -90 150 -90 {}
T {vss} 125 -94 0 1 0.2 0.2 {}
