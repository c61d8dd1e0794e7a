palmac output noise, a sampled estimate from .noise in each phase

.include benches/rig.spice

vsup vdd 0 {vdd}
vref vref 0 dc {vcm} ac 1
rref vref vcm 50

* integrating: loops closed, bottom plates at vcm
xint xip xin xip xin cmi cmi oip oin vdd vcm palmac_rig s1e=0 s2e=1 s1=0 s2=1 srs=0

* sampling: summing nodes at vcm, every capacitor on its input
xsam xsp xsn xsp xsn cms cms osp osn vdd vcm palmac_rig s1e=1 s2e=0 s1=1 s2=0 srs=0

* charge that a side holds when phi1e opens, over its 24 units: the summing node less the
* unit-weighted mean of its bottom plates, read through noiseless controlled sources
.subckt plate_charge top b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 q
e1 m1 0 b1_0 0 {1/24}
e2 m2 m1 b1_1 0 {1/24}
e3 m3 m2 b1_2 0 {1/24}
e4 m4 m3 b1_3 0 {1/24}
e5 m5 m4 b1_4 0 {1/24}
e6 m6 m5 b1_5 0 {1/24}
e7 m7 m6 b1_6 0 {1/24}
e8 m8 m7 b1_7 0 {1/24}
e9 m9 m8 b2_0 0 {2/24}
e10 m10 m9 b2_1 0 {2/24}
e11 m11 m10 b2_2 0 {2/24}
e12 m12 m11 b2_3 0 {2/24}
e13 m13 m12 b2_4 0 {2/24}
e14 m14 m13 b2_5 0 {2/24}
e15 m15 m14 b2_6 0 {2/24}
e16 m16 m15 b2_7 0 {2/24}
eq q 0 top m16 1
.ends
xqp xsam.xarray.sp
+ xsam.xarray.bot_p1[0] xsam.xarray.bot_p1[1] xsam.xarray.bot_p1[2] xsam.xarray.bot_p1[3] xsam.xarray.bot_p1[4] xsam.xarray.bot_p1[5] xsam.xarray.bot_p1[6] xsam.xarray.bot_p1[7] xsam.xarray.bot_p2[0] xsam.xarray.bot_p2[1] xsam.xarray.bot_p2[2] xsam.xarray.bot_p2[3] xsam.xarray.bot_p2[4] xsam.xarray.bot_p2[5] xsam.xarray.bot_p2[6] xsam.xarray.bot_p2[7]
+ qp plate_charge
xqn xsam.xarray.sn
+ xsam.xarray.bot_n1[0] xsam.xarray.bot_n1[1] xsam.xarray.bot_n1[2] xsam.xarray.bot_n1[3] xsam.xarray.bot_n1[4] xsam.xarray.bot_n1[5] xsam.xarray.bot_n1[6] xsam.xarray.bot_n1[7] xsam.xarray.bot_n2[0] xsam.xarray.bot_n2[1] xsam.xarray.bot_n2[2] xsam.xarray.bot_n2[3] xsam.xarray.bot_n2[4] xsam.xarray.bot_n2[5] xsam.xarray.bot_n2[6] xsam.xarray.bot_n2[7]
+ qn plate_charge

.control
* ngspice has no periodic noise analysis, so each phase is a stationary .noise
* at its own operating point. The integrating phase's output noise is held as
* it stands when phi2e opens. The sampling phase's noise across the 24 units of
* a side, summing-node and bottom-plate switches together, is frozen when phi1e
* opens and reaches the output through 24/7. The summing nodes' own parasitic
* capacitance is left out.
noise v(oip, oin) vref dec 20 1k 10g
setplot noise2
set integrate = "$&onoise_total"
noise v(qp, qn) vref dec 20 1k 10g
setplot noise4
set sample = "$&onoise_total"
let integrate_mv = $integrate * 1000
let sample_mv = $sample * 24 / 7 * 1000
let vn_mv = sqrt(integrate_mv^2 + sample_mv^2)
echo "integrate_mv = $&integrate_mv"
echo "sample_mv = $&sample_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
