palmac_comp offset at 0.8 V and zero threshold

.param th = 0.8
.param x = 0

vsup vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* held integrator output, closed-loop OTA as 470 ohm behind the 1 pF output node
vop srcp 0 {vcm + (th + x)/2}
von srcn 0 {vcm - (th + x)/2}
rop srcp outp 470
ron srcn outn 470
cop outp 0 1p
con outn 0 1p

* threshold lines from the bench
vtp tsrcp 0 {vcm + th/2}
vtn tsrcn 0 {vcm - th/2}
rtp tsrcp thp 1k
rtn tsrcn thn 1k
ctp thp 0 0.5p
ctn thn 0 0.5p

* phases in the column's order from phase 2: phi2e falls at 1 ns, phi2 at 2.7 ns and
* phi1 rises at 4.5 ns, with the clock generator's edges at tt and 100 ohm drivers
vp2e p2e_drive 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
vp2eb p2eb_drive 0 pwl(0 0 1.1n 0 1.4n {vdd})
vp2 p2_drive 0 pwl(0 {vdd} 2.7n {vdd} 3.1n 0)
vp2b p2b_drive 0 pwl(0 0 2.7n 0 3.1n {vdd})
vp1 p1_drive 0 pwl(0 0 4.5n 0 4.9n {vdd})
vp1b p1b_drive 0 pwl(0 {vdd} 4.5n {vdd} 4.9n 0)
rp2e p2e_drive phi2e 100
rp2eb p2eb_drive phi2eb 100
rp2 p2_drive phi2 100
rp2b p2b_drive phi2b 100
rp1 p1_drive phi1 100
rp1b p1b_drive phi1b 100
vcm vcm 0 {vcm}

* strobe through two kit inverters, as the clock generator drives it, 10 ns after
* phi1 rises as at tt, and held so that a slow decision can be timed
vclk clock 0 pulse(0 {vdd} 14.5n 0.2n 0.2n 45n 100n)
rclk clock drive 200
xn1 strobeb drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 strobeb drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 strobe strobeb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 strobe strobeb vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut outp outn thp thn vcm phi1 phi1b phi2 phi2b phi2e phi2eb strobe dec decb vdd 0 palmac_comp

* bridge input and wire, estimate
cdec dec 0 10f
cdecb decb 0 10f

.control
op
let vd = v(vdd)
set supply = "$&vd"
destroy all

* bisection on x, 13 steps over +/-50 mV, at the largest threshold, where
* one pair decides alone
alterparam th = 0.8
set lo = -0.05
set hi = 0.05
repeat 13
  let mid = ($lo + $hi) / 2
  set middle = "$&mid"
  alterparam x = $middle
  reset
  tran 20p 21n
  let final = v(dec)[length(v(dec)) - 1]
  if final gt $supply / 2
    set hi = $middle
  else
    set lo = $middle
  end
  destroy all
end
let trip = ($lo + $hi) / 2 * 1000
let edge = abs(trip) gt 49.9
if edge
  let trip = 1000
end
echo "offset_mv = $&trip"
set tripped = "$&trip"

* decision time and kickback at 1 mV overdrive, the kick left where the reset window
* opens at tt, supply over one cycle
let overdrive = $tripped / 1000 + 0.001
set over = "$&overdrive"
alterparam x = $over
reset
tran 20p 105n
let half = $supply / 2
meas tran tstrobe when v(strobe) = half rise = 1
let split = abs(v(xdut.latchp) - v(xdut.latchn))
meas tran tdec when split = half rise = 1
let tdec_ns = (tdec - tstrobe) * 1e9
echo "tdec_ns = $&tdec_ns"
let kick = (v(outp) - v(srcp)) - (v(outn) - v(srcn))
meas tran kickmax max kick from=14n to=24.5n
meas tran kickmin min kick from=14n to=24.5n
meas tran kickend find kick at=24.5n
let kick_mv = max(abs(kickmax), abs(kickmin)) * 1000
echo "kick_mv = $&kick_mv"
let kick_end_mv = abs(kickend) * 1000
echo "kick_end_mv = $&kick_end_mv"
meas tran iavg avg i(vsup) from=5n to=105n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
