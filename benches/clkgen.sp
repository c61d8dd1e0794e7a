palmac_clkgen phases, delays and supply current

vsup vdd 0 {vdd}
vload vload 0 {vdd}

* bench clock and the two bridge outputs, 200 ps edges
vclk clock 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)
rclk clock clk 100
ven enable 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 300n 0 300.2n {vdd})
ren enable cmp_en 50
vrst reset 0 pwl(0 0 136n 0 136.2n {vdd} 236n {vdd} 236.2n 0)
rrst reset rst_int 50
vrstn column_reset 0 pwl(0 0 95n 0 95.2n {vdd})
rrstn column_reset rst_n 1k

xdut clk cmp_en rst_int rst_n phi1e phi1 phi1b phi2e phi2 phi2b strobe seqclk rst rstb chop chopb phi2eb vdd 0
+ palmac_clkgen

* loads: eight wdrv cells on the late phases, summing switches on the early ones,
* the reset T-switch gates, the bridge on seqclk, all as gate and wire estimates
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
cstrobe strobe 0 20f

* the OTA on the chop lines, with its own supply, in unity feedback and an
* ideal common-mode setter; its chop drivers make the switch gate lines
xload_bias load_vbn load_vbcn load_vbp load_vbcp load_vbcm vload 0 palmac_bias
xload load_p load_n load_p load_n load_cmfb chop chopb load_vbn load_vbcn load_vbp load_vbcp vload 0
+ palmac_ota
rload_p load_p load_cm 10g
rload_n load_n load_cm 10g
eload load_cmfb load_vbcm load_cm load_vcm 1
vload_cm load_vcm 0 {vcm}

* the comparator on the phases and strobe, with its own supply
vcp cp 0 {vcm + 0.1}
vcn cn 0 {vcm - 0.1}
vcmc cmc 0 {vcm}
xcomp cp cn cn cp cmc phi1 phi1b phi2 phi2b phi2e phi2eb strobe dec decb vload 0 palmac_comp

.control
save v(clk) v(phi1e) v(phi1) v(phi1b) v(phi2e) v(phi2eb) v(phi2) v(phi2b) v(strobe) v(seqclk) v(rst) v(rstb) i(vsup) v(vdd)
+ v(chop) v(chopb) v(xload.straight) v(xload.cross) v(xdut.late20)
tran 20p 400n
let half = v(vdd)[0] / 2

* phase 2 to phase 1 at the clk rise of 120 ns
meas tran p2e_fall when v(phi2e) = half fall = 1 from = 118n to = 140n
meas tran p2eb_rise when v(phi2eb) = half rise = 1 from = 118n to = 140n
meas tran p2_fall when v(phi2) = half fall = 1 from = 118n to = 140n
meas tran p2b_rise when v(phi2b) = half rise = 1 from = 118n to = 140n
meas tran p1e_rise when v(phi1e) = half rise = 1 from = 118n to = 140n
meas tran p1_rise when v(phi1) = half rise = 1 from = 118n to = 140n
meas tran p1b_fall when v(phi1b) = half fall = 1 from = 118n to = 140n

* phase 1 to phase 2 at the clk fall of 170 ns
meas tran p1e_fall when v(phi1e) = half fall = 1 from = 168n to = 190n
meas tran p1_fall when v(phi1) = half fall = 1 from = 168n to = 190n
meas tran p1b_rise when v(phi1b) = half rise = 1 from = 168n to = 190n
meas tran p2e_rise when v(phi2e) = half rise = 1 from = 168n to = 190n
meas tran p2eb_fall when v(phi2eb) = half fall = 1 from = 168n to = 190n
meas tran p2_rise when v(phi2) = half rise = 1 from = 168n to = 190n
meas tran p2b_fall when v(phi2b) = half fall = 1 from = 168n to = 190n

* clk edges of that cycle, for the weight timing at the pin
meas tran clk_rise when v(clk) = half rise = 1 from = 118n to = 140n
meas tran clk_fall when v(clk) = half fall = 1 from = 168n to = 190n

* derived edges in the same cycle
meas tran strobe_rise when v(strobe) = half rise = 1 from = 118n to = 190n
meas tran strobe_fall when v(strobe) = half fall = 1 from = 118n to = 190n
meas tran seqclk_rise when v(seqclk) = half rise = 1 from = 118n to = 190n
meas tran rst_rise when v(rst) = half rise = 1 from = 118n to = 190n
meas tran rst_fall when v(rst) = half fall = 1 from = 118n to = 190n

let ok = 1
if length(p2e_fall) = 0 or length(p1b_fall) = 0 or length(p2b_fall) = 0
  let ok = 0
end
if length(p2eb_rise) = 0 or length(p2eb_fall) = 0
  let ok = 0
end
if length(strobe_rise) = 0 or length(strobe_fall) = 0 or length(rst_rise) = 0 or length(rst_fall) = 0
  let ok = 0
end
if length(seqclk_rise) = 0 or length(clk_rise) = 0 or length(clk_fall) = 0
  let ok = 0
end
if ok = 0
  echo "measurement failed"
  quit 1
end

let off2 = max(max(max(p2e_fall, p2eb_rise), p2_fall), p2b_rise)
let on1 = min(min(p1e_rise, p1_rise), p1b_fall)
let gap21_ns = (on1 - off2) * 1e9
let off1 = max(max(p1e_fall, p1_fall), p1b_rise)
let on2 = min(min(min(p2e_rise, p2eb_fall), p2_rise), p2b_fall)
let gap12_ns = (on2 - off1) * 1e9
let late1_ns = (p1_fall - p1e_fall) * 1e9
let late2_ns = (p2_fall - p2e_fall) * 1e9
let early_lead_ns = min(late1_ns, late2_ns)
let skew1_ns = (p1_rise - p1b_fall) * 1e9
let strobe_ns = (strobe_rise - p1_rise) * 1e9
let strobe_end_ns = (p1_fall - strobe_fall) * 1e9
let seqclk_ns = (seqclk_rise - p1_rise) * 1e9
let rstwin_ns = (rst_rise - p1_rise) * 1e9
let rst_end_ns = (p1e_fall - rst_fall) * 1e9
let weight_hold_ns = (off1 - clk_fall) * 1e9
let phase1_delay_ns = (on1 - clk_rise) * 1e9
echo "weight_hold_ns = $&weight_hold_ns"
echo "phase1_delay_ns = $&phase1_delay_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "late1_ns = $&late1_ns"
echo "late2_ns = $&late2_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "skew1_ns = $&skew1_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_end_ns = $&strobe_end_ns"
echo "seqclk_ns = $&seqclk_ns"
echo "rstwin_ns = $&rstwin_ns"
echo "rst_end_ns = $&rst_end_ns"

* chop edges after seqclk in the cycles from 120 ns (rising) and 220 ns (falling). The
* reset window of each cycle is timed by late20 falling, which opens rst when rst_int is
* high; it is read in both cycles, though rst_int is low in the second
let low = v(vdd)[0] * 0.1
let high = v(vdd)[0] * 0.9
meas tran seqclk_rise_b when v(seqclk) = half rise = 1 from = 218n to = 290n
meas tran rstwin_a when v(xdut.late20) = half fall = 1 from = 118n to = 190n
meas tran rstwin_b when v(xdut.late20) = half fall = 1 from = 218n to = 290n
meas tran chop_leave_a when v(chop) = low rise = 1 from = 100n to = 200n
meas tran chop_reach_a when v(chop) = high rise = 1 from = 100n to = 200n
meas tran chopb_leave_a when v(chopb) = high fall = 1 from = 100n to = 200n
meas tran chopb_reach_a when v(chopb) = low fall = 1 from = 100n to = 200n
meas tran chop_leave_b when v(chop) = high fall = 1 from = 200n to = 300n
meas tran chop_reach_b when v(chop) = low fall = 1 from = 200n to = 300n
meas tran chopb_leave_b when v(chopb) = low rise = 1 from = 200n to = 300n
meas tran chopb_reach_b when v(chopb) = high rise = 1 from = 200n to = 300n
if length(seqclk_rise_b) = 0 or length(rstwin_a) = 0 or length(rstwin_b) = 0
  let ok = 0
end
if length(chop_leave_a) = 0 or length(chop_reach_a) = 0
  let ok = 0
end
if length(chopb_leave_a) = 0 or length(chopb_reach_a) = 0 or length(chop_leave_b) = 0 or length(chop_reach_b) = 0
  let ok = 0
end
if length(chopb_leave_b) = 0 or length(chopb_reach_b) = 0
  let ok = 0
end
if ok = 0
  echo "chop measurement failed"
  quit 1
end
let leave_a = min(chop_leave_a, chopb_leave_a)
let reach_a = max(chop_reach_a, chopb_reach_a)
let leave_b = min(chop_leave_b, chopb_leave_b)
let reach_b = max(chop_reach_b, chopb_reach_b)
let chop_after_ns = min(leave_a - seqclk_rise, leave_b - seqclk_rise_b) * 1e9
let chop_before_ns = min(rstwin_a - reach_a, rstwin_b - reach_b) * 1e9
let chop_margin_ns = min(chop_after_ns, chop_before_ns)
let chop_skew_ns = max(abs(chop_reach_a - chopb_reach_a), abs(chop_reach_b - chopb_reach_b)) * 1e9
echo "chop_after_ns = $&chop_after_ns"
echo "chop_before_ns = $&chop_before_ns"
echo "chop_margin_ns = $&chop_margin_ns"
echo "chop_skew_ns = $&chop_skew_ns"

* the same edges at the switch gates, after the OTA's chop drivers
meas tran straight_leave_a when v(xload.straight) = low rise = 1 from = 100n to = 200n
meas tran straight_reach_a when v(xload.straight) = high rise = 1 from = 100n to = 200n
meas tran cross_leave_a when v(xload.cross) = high fall = 1 from = 100n to = 200n
meas tran cross_reach_a when v(xload.cross) = low fall = 1 from = 100n to = 200n
meas tran straight_leave_b when v(xload.straight) = high fall = 1 from = 200n to = 300n
meas tran straight_reach_b when v(xload.straight) = low fall = 1 from = 200n to = 300n
meas tran cross_leave_b when v(xload.cross) = low rise = 1 from = 200n to = 300n
meas tran cross_reach_b when v(xload.cross) = high rise = 1 from = 200n to = 300n
if length(straight_leave_a) = 0 or length(straight_reach_a) = 0 or length(cross_leave_a) = 0 or length(cross_reach_a) = 0
  let ok = 0
end
if length(straight_leave_b) = 0 or length(straight_reach_b) = 0 or length(cross_leave_b) = 0 or length(cross_reach_b) = 0
  let ok = 0
end
if ok = 0
  echo "chop switch gate measurement failed"
  quit 1
end
let gate_leave_a = min(straight_leave_a, cross_leave_a)
let gate_reach_a = max(straight_reach_a, cross_reach_a)
let gate_leave_b = min(straight_leave_b, cross_leave_b)
let gate_reach_b = max(straight_reach_b, cross_reach_b)
let gate_after_ns = min(gate_leave_a - seqclk_rise, gate_leave_b - seqclk_rise_b) * 1e9
let gate_before_ns = min(rstwin_a - gate_reach_a, rstwin_b - gate_reach_b) * 1e9
let chop_gate_margin_ns = min(gate_after_ns, gate_before_ns)
echo "chop_gate_margin_ns = $&chop_gate_margin_ns"

* chop low through rst_n, which rises at 95 ns, until the seqclk of the next cycle,
* then held from each edge to the next seqclk
let early_end = seqclk_rise
let held_a_from = reach_a + 1e-9
let held_a_to = seqclk_rise_b
let held_b_from = reach_b + 1e-9
meas tran chop_early max v(chop) from = 1n to = $&early_end
meas tran chop_held_a min v(chop) from = $&held_a_from to = $&held_a_to
meas tran chop_held_b max v(chop) from = $&held_b_from to = 325n
let chop_stray_v = max(chop_early, max(v(vdd)[0] - chop_held_a, chop_held_b))
echo "chop_stray_v = $&chop_stray_v"

* strobe held off while cmp_en is low, no reset outside the cycle after rst_int
meas tran strobe_stray max v(strobe) from = 215n to = 300n
meas tran rst_stray max v(rst) from = 215n to = 400n
echo "strobe_stray_v = $&strobe_stray"
echo "rst_stray_v = $&rst_stray"

* whole cycles, loads included
meas tran iavg avg i(vsup) from = 100n to = 300n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
