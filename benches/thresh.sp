palmac_comp decisions 10 mV either side of thresholds of 0.1, 0.4 and 0.8 V, output common mode off vcm

vsup vdd 0 {vdd}

* bench clock and the bridge lines
vclk clock 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)
rclk clock clk 100
ven enable 0 {vdd}
ren enable cmp_en 50
vrst reset 0 0
rrst reset rst_int 50
vrstn column_reset 0 pwl(0 0 50n 0 50.2n {vdd})
rrstn column_reset rst_n 1k

xclock clk cmp_en rst_int rst_n phi1e phi1 phi1b phi2e phi2 phi2b strobe seqclk rst rstb chop chopb phi2eb vdd 0
+ palmac_clkgen

* clock generator loads as in the column, gate and wire estimates
cphi1 phi1 0 0.2p
cphi1b phi1b 0 0.2p
cphi2 phi2 0 0.2p
cphi2b phi2b 0 0.2p
cphi1e phi1e 0 0.1p
cphi2e phi2e 0 0.1p
cphi2eb phi2eb 0 0.15p
crst rst 0 0.3p
crstb rstb 0 0.2p
cseq seqclk 0 20f
cchop chop 0 0.1p
cchopb chopb 0 0.1p

* held outputs, closed-loop OTA as 470 ohm behind the 1 pF output node. Each cycle k
* (strobe near 100(k-1) + 36 ns at tt) has its own case, set 75 ns into the cycle before, in
* phase 2: threshold 0.1, 0.4, 0.8 V, common mode vcm - 50 mV or vcm + 20 mV, output
* 10 mV above, then 10 mV below the threshold
vop srcp 0 pwl(0 {vcm+0.005}
+ 75n {vcm+0.005} 76n {vcm-0.005} 175n {vcm-0.005} 176n {vcm+0.075}
+ 275n {vcm+0.075} 276n {vcm+0.065} 375n {vcm+0.065} 376n {vcm+0.155}
+ 475n {vcm+0.155} 476n {vcm+0.145} 575n {vcm+0.145} 576n {vcm+0.225}
+ 675n {vcm+0.225} 676n {vcm+0.215} 775n {vcm+0.215} 776n {vcm+0.355}
+ 875n {vcm+0.355} 876n {vcm+0.345} 975n {vcm+0.345} 976n {vcm+0.425}
+ 1075n {vcm+0.425} 1076n {vcm+0.415})
von srcn 0 pwl(0 {vcm-0.105}
+ 75n {vcm-0.105} 76n {vcm-0.095} 175n {vcm-0.095} 176n {vcm-0.035}
+ 275n {vcm-0.035} 276n {vcm-0.025} 375n {vcm-0.025} 376n {vcm-0.255}
+ 475n {vcm-0.255} 476n {vcm-0.245} 575n {vcm-0.245} 576n {vcm-0.185}
+ 675n {vcm-0.185} 676n {vcm-0.175} 775n {vcm-0.175} 776n {vcm-0.455}
+ 875n {vcm-0.455} 876n {vcm-0.445} 975n {vcm-0.445} 976n {vcm-0.385}
+ 1075n {vcm-0.385} 1076n {vcm-0.375})
rop srcp outp 470
ron srcn outn 470
cop outp 0 1p
con outn 0 1p

* threshold lines from the bench
vtp tsrcp 0 pwl(0 {vcm+0.05} 375n {vcm+0.05} 376n {vcm+0.2} 775n {vcm+0.2} 776n {vcm+0.4})
vtn tsrcn 0 pwl(0 {vcm-0.05} 375n {vcm-0.05} 376n {vcm-0.2} 775n {vcm-0.2} 776n {vcm-0.4})
rtp tsrcp thp 1k
rtn tsrcn thn 1k
ctp thp 0 0.5p
ctn thn 0 0.5p

xcomp outp outn thp thn vcm phi1 phi1b phi2 phi2b phi2e phi2eb strobe dec decb vdd 0 palmac_comp
vcm vcm 0 {vcm}

* bridge input and wire, estimate
cdec dec 0 10f
cdecb decb 0 10f

.control
save v(dec) v(vdd) v(strobe) v(seqclk)
tran 50p 1170n
let high = v(vdd)[0] * 0.9
let low = v(vdd)[0] * 0.1

* dec read 68 ns into each cycle, after its strobe and before the next;
* a read that fails stays at -1 and counts as a miss
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
let d5 = -1
let d6 = -1
let d7 = -1
let d8 = -1
let d9 = -1
let d10 = -1
let d11 = -1
let d12 = -1
meas tran d1 find v(dec) at = 68n
meas tran d2 find v(dec) at = 168n
meas tran d3 find v(dec) at = 268n
meas tran d4 find v(dec) at = 368n
meas tran d5 find v(dec) at = 468n
meas tran d6 find v(dec) at = 568n
meas tran d7 find v(dec) at = 668n
meas tran d8 find v(dec) at = 768n
meas tran d9 find v(dec) at = 868n
meas tran d10 find v(dec) at = 968n
meas tran d11 find v(dec) at = 1068n
meas tran d12 find v(dec) at = 1168n

* odd cycles are above the threshold, even ones below
let above = (d1 gt high) + (d3 gt high) + (d5 gt high) + (d7 gt high) + (d9 gt high) + (d11 gt high)
let below = (d2 lt low and d2 gt -0.5) + (d4 lt low and d4 gt -0.5) + (d6 lt low and d6 gt -0.5)
let below = below + (d8 lt low and d8 gt -0.5) + (d10 lt low and d10 gt -0.5) + (d12 lt low and d12 gt -0.5)
let threshold_misses = 12 - above - below
echo "threshold_misses = $&threshold_misses"

* strobes seen, one a cycle
meas tran strobes_first when v(strobe) = 0.9 rise = 1
meas tran strobes_last when v(strobe) = 0.9 rise = 12
let strobe_span_ns = (strobes_last - strobes_first) * 1e9
echo "strobe_span_ns = $&strobe_span_ns"

* dec settled before seqclk rises in cycles 2 to 12, whose decisions alternate; a
* crossing or a seqclk that is not found leaves the lead at -1 ns
let half = v(vdd)[0] / 2
let decision_lead_ns = 100
let k = 2
repeat 11
  let from = (100 * (k - 1) + 20) * 1e-9
  let to = (100 * (k - 1) + 70) * 1e-9
  let crossed = -1
  let clocked = -1
  meas tran crossed when v(dec) = half cross = 1 from = $&from to = $&to
  meas tran clocked when v(seqclk) = half rise = 1 from = $&from to = $&to
  let lead = (clocked - crossed) * 1e9
  if crossed lt 0 or clocked lt 0
    let lead = -1
  end
  let decision_lead_ns = min(decision_lead_ns, lead)
  let k = k + 1
end
echo "decision_lead_ns = $&decision_lead_ns"
.endc
.end
