palmac output noise, a sampled estimate from .noise in each phase

.include benches/rig.spice

vsup vdd 0 {vdd}
vref vref 0 dc {vcm} ac 1
rref vref vcm 50

* integrating: loops closed, bottom plates at vcm
xint xip xin xip xin cmi cmi oip oin vdd vcm palmac_rig s1e=0 s2e=1 s1=0 s2=1 srs=0

* sampling: summing nodes at vcm, every capacitor on its input
xsam xsp xsn xsp xsn cms cms osp osn vdd vcm palmac_rig s1e=1 s2e=0 s1=1 s2=0 srs=0

.control
* ngspice has no periodic noise analysis, so each phase is a stationary .noise
* at its own operating point. The integrating phase's output noise is held as
* it stands when phi2e opens. The sampling phase's noise on the summing nodes is
* frozen on the 24 units of a side when phi1e opens and reaches the output
* through 24/7. Bottom-plate switch noise in the sampling phase is left out.
noise v(oip, oin) vref dec 20 1k 10g
setplot noise2
set integrate = "$&onoise_total"
noise v(xsam.xarray.sp, xsam.xarray.sn) vref dec 20 1k 10g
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
