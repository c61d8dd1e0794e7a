v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vbn dir=out}
L 4 130 -60 150 -60 {}
T {vbn} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vbcn dir=out}
L 4 130 -40 150 -40 {}
T {vbcn} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vbp dir=out}
L 4 130 -20 150 -20 {}
T {vbp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vbcp dir=out}
L 4 130 0 150 0 {}
T {vbcp} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vbcm dir=out}
L 4 130 20 150 20 {}
T {vbcm} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vdd dir=inout}
L 7 130 40 150 40 {}
T {vdd} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vss dir=inout}
L 7 130 60 150 60 {}
T {vss} 125 56 0 1 0.2 0.2 {}
