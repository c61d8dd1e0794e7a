v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=x_p dir=in}
L 4 -150 -80 -130 -80 {}
T {x_p} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=x_n dir=in}
L 4 -150 -60 -130 -60 {}
T {x_n} -125 -64 0 0 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=outp dir=out}
L 4 130 -80 150 -80 {}
T {outp} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=outn dir=out}
L 4 130 -60 150 -60 {}
T {outn} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=cmfb dir=in}
L 4 -150 -40 -130 -40 {}
T {cmfb} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=chop dir=in}
L 4 -150 -20 -130 -20 {}
T {chop} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=chopb dir=in}
L 4 -150 0 -130 0 {}
T {chopb} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vbn dir=in}
L 4 -150 20 -130 20 {}
T {vbn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vbcn dir=in}
L 4 -150 40 -130 40 {}
T {vbcn} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vbp dir=in}
L 4 -150 60 -130 60 {}
T {vbp} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vbcp dir=in}
L 4 -150 80 -130 80 {}
T {vbcp} -125 76 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vdd dir=inout}
L 7 130 -40 150 -40 {}
T {vdd} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vss dir=inout}
L 7 130 -20 150 -20 {}
T {vss} 125 -24 0 1 0.2 0.2 {}
