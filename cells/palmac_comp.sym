v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -67.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=outp dir=in}
L 4 -150 -40 -130 -40 {}
T {outp} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=outn dir=in}
L 4 -150 -20 -130 -20 {}
T {outn} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=thp dir=in}
L 4 -150 0 -130 0 {}
T {thp} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=thn dir=in}
L 4 -150 20 -130 20 {}
T {thn} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=strobe dir=in}
L 4 -150 40 -130 40 {}
T {strobe} -125 36 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=dec dir=out}
L 4 130 -40 150 -40 {}
T {dec} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=decb dir=out}
L 4 130 -20 150 -20 {}
T {decb} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
L 7 130 0 150 0 {}
T {vdd} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 7 130 20 150 20 {}
T {vss} 125 16 0 1 0.2 0.2 {}
