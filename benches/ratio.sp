* palmac_array weight ratios: input charge against feedback charge, summing nodes held

.param vcm=0.8 bit0=1 bit1=0 fb=0
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0

vsup vdd 0 {vdd}
vref vcm 0 {vcm}

* summing nodes held at vcm through the transfer switches, reset open
vxp xp 0 dc {vcm}
vxn xn 0 dc {vcm}
vphi1e phi1e 0 0
vphi2e phi2e 0 {vdd}
vphi2eb phi2eb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}

* feedback bottom plates: the output drive of the feedback run
voutp op 0 dc {vcm} ac {fb}
voutn on 0 dc {vcm} ac {-fb}

* inputs, one driven differentially in each run
vinp0 inp0 0 dc {vcm} ac {a0}
vinn0 inn0 0 dc {vcm} ac {-a0}
vinp1 inp1 0 dc {vcm} ac {a1}
vinn1 inn1 0 dc {vcm} ac {-a1}
vinp2 inp2 0 dc {vcm} ac {a2}
vinn2 inn2 0 dc {vcm} ac {-a2}
vinp3 inp3 0 dc {vcm} ac {a3}
vinn3 inn3 0 dc {vcm} ac {-a3}
vinp4 inp4 0 dc {vcm} ac {a4}
vinn4 inn4 0 dc {vcm} ac {-a4}
vinp5 inp5 0 dc {vcm} ac {a5}
vinn5 inn5 0 dc {vcm} ac {-a5}
vinp6 inp6 0 dc {vcm} ac {a6}
vinn6 inn6 0 dc {vcm} ac {-a6}
vinp7 inp7 0 dc {vcm} ac {a7}
vinn7 inn7 0 dc {vcm} ac {-a7}

* gates: a selected bit passes its input, an unselected one parks at vcm, cross is off
vthru0 t0 0 {vdd*bit0}
vthru0b t0b 0 {vdd*(1-bit0)}
vpark0 p0 0 {vdd*(1-bit0)}
vpark0b p0b 0 {vdd*bit0}
vthru1 t1 0 {vdd*bit1}
vthru1b t1b 0 {vdd*(1-bit1)}
vpark1 p1 0 {vdd*(1-bit1)}
vpark1b p1b 0 {vdd*bit1}
vcross c 0 0
vcrossb cb 0 {vdd}

xarray vcm xp xn op on phi1e phi2e rst rstb
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 phi2eb
+ t0 t0 t0 t0 t0 t0 t0 t0
+ t0b t0b t0b t0b t0b t0b t0b t0b
+ c c c c c c c c
+ cb cb cb cb cb cb cb cb
+ p0 p0 p0 p0 p0 p0 p0 p0
+ p0b p0b p0b p0b p0b p0b p0b p0b
+ t1 t1 t1 t1 t1 t1 t1 t1
+ t1b t1b t1b t1b t1b t1b t1b t1b
+ c c c c c c c c
+ cb cb cb cb cb cb cb cb
+ p1 p1 p1 p1 p1 p1 p1 p1
+ p1b p1b p1b p1b p1b p1b p1b p1b
+ vdd 0 palmac_array

.control
* feedback charge of each side, Cf = 7 units
alterparam fb = 1
reset
ac lin 1 100k 100k
let probe = imag(i(vxp))
set feedback_p = "$&probe"
let probe = imag(i(vxn))
set feedback_n = "$&probe"
alterparam fb = 0

* weight 3 is the sum of the two bits, since the network is linear; the deviations are
* kept in shell variables because every ac run starts a new plot
set dev1 = 0
set dev2 = 0
set dev3 = 0
foreach input 0 1 2 3 4 5 6 7
  alterparam a$input = 1
  alterparam bit0 = 1
  alterparam bit1 = 0
  reset
  ac lin 1 100k 100k
  let low = (imag(i(vxp)) / $feedback_p + imag(i(vxn)) / $feedback_n) / 2 - 1 / 7
  set low = "$&low"
  alterparam bit0 = 0
  alterparam bit1 = 1
  reset
  ac lin 1 100k 100k
  let high = (imag(i(vxp)) / $feedback_p + imag(i(vxn)) / $feedback_n) / 2 - 2 / 7
  echo "input $input: weight 1 off by $low, weight 2 off by $&high"
  let total = $dev1 + abs($low)
  set dev1 = "$&total"
  let total = $dev2 + abs(high)
  set dev2 = "$&total"
  let total = $dev3 + abs($low + high)
  set dev3 = "$&total"
  alterparam a$input = 0
end

* all eight inputs at 0.3 V with the worst signs, in percent of 1 V
let worst = $dev1
if $dev2 > worst
  let worst = $dev2
end
if $dev3 > worst
  let worst = $dev3
end
let error = 0.3 * worst * 100
echo "error_fs_pct = $&error"
.endc

.end
