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

* strobe through two kit inverters, as the clock generator drives it
vclk clock 0 pulse(0 {vdd} 5n 0.2n 0.2n 45n 100n)
rclk clock drive 200
xn1 strobeb drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 strobeb drive vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 strobe strobeb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 strobe strobeb vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut outp outn thp thn strobe dec decb vdd 0 palmac_comp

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
  tran 20p 12n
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

* decision time and kickback at 1 mV overdrive, supply over one strobe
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
meas tran kickmax max kick from=4n to=15n
meas tran kickmin min kick from=4n to=15n
let kick_mv = max(abs(kickmax), abs(kickmin)) * 1000
echo "kick_mv = $&kick_mv"
meas tran iavg avg i(vsup) from=5n to=105n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
