v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -202 0 0 0.2 0.2 {}
P 4 5 130 -190 -130 -190 -130 190 130 190 130 -190 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=vcm dir=in}
L 4 -150 -180 -130 -180 {}
T {vcm} -125 -184 0 0 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=x_p dir=inout}
L 7 130 -180 150 -180 {}
T {x_p} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=x_n dir=inout}
L 7 130 -160 150 -160 {}
T {x_n} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=outp dir=inout}
L 7 130 -140 150 -140 {}
T {outp} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=outn dir=inout}
L 7 130 -120 150 -120 {}
T {outn} 125 -124 0 1 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=phi1e dir=in}
L 4 -150 -160 -130 -160 {}
T {phi1e} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=phi2e dir=in}
L 4 -150 -140 -130 -140 {}
T {phi2e} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=rst dir=in}
L 4 -150 -120 -130 -120 {}
T {rst} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=rstb dir=in}
L 4 -150 -100 -130 -100 {}
T {rstb} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=inp[0:7] dir=in}
L 4 -150 -80 -130 -80 {}
T {inp[0:7]} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inn[0:7] dir=in}
L 4 -150 -60 -130 -60 {}
T {inn[0:7]} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=thru0[0:7] dir=in}
L 4 -150 -40 -130 -40 {}
T {thru0[0:7]} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=thru0b[0:7] dir=in}
L 4 -150 -20 -130 -20 {}
T {thru0b[0:7]} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=cross0[0:7] dir=in}
L 4 -150 0 -130 0 {}
T {cross0[0:7]} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=cross0b[0:7] dir=in}
L 4 -150 20 -130 20 {}
T {cross0b[0:7]} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=park0[0:7] dir=in}
L 4 -150 40 -130 40 {}
T {park0[0:7]} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=park0b[0:7] dir=in}
L 4 -150 60 -130 60 {}
T {park0b[0:7]} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=thru1[0:7] dir=in}
L 4 -150 80 -130 80 {}
T {thru1[0:7]} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=thru1b[0:7] dir=in}
L 4 -150 100 -130 100 {}
T {thru1b[0:7]} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=cross1[0:7] dir=in}
L 4 -150 120 -130 120 {}
T {cross1[0:7]} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=cross1b[0:7] dir=in}
L 4 -150 140 -130 140 {}
T {cross1b[0:7]} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=park1[0:7] dir=in}
L 4 -150 160 -130 160 {}
T {park1[0:7]} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=park1b[0:7] dir=in}
L 4 -150 180 -130 180 {}
T {park1b[0:7]} -125 176 0 0 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vdd dir=inout}
L 7 130 -100 150 -100 {}
T {vdd} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vss dir=inout}
L 7 130 -80 150 -80 {}
T {vss} 125 -84 0 1 0.2 0.2 {}
