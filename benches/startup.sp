palmac start-up: bias alone on a 10 us ramp, the column on a 0.1 us ramp

* bias cell alone, gates of the OTA as its load
vbias_supply vdd_bias 0 pwl(0 0 10u {vdd})
xbias vbn vbcn vbp vbcp vbcm vdd_bias 0 palmac_bias
cvbn vbn 0 0.5p
cvbcn vbcn 0 0.2p
cvbp vbp vdd_bias 0.5p
cvbcp vbcp vdd_bias 0.2p
cvbcm vbcm 0 0.2p

* column, powered off until 9.9 us so that it costs little before its ramp
vsupply vdd_source 0 pwl(0 0 9.9u 0 10u {vdd})
rsupply vdd_source vdd 0.2
vground vss 0 0
vcm_source vcm_drive 0 pwl(0 0 9.9u 0 10u {vcm})
rcm vcm_drive vcm 50
ccm vcm 0 20p
vthp thp_drive 0 pwl(0 0 9.9u 0 10u {vcm+0.2})
rthp thp_drive thp 1k
vthn thn_drive 0 pwl(0 0 9.9u 0 10u {vcm-0.2})
rthn thn_drive thn 1k
vclk clk_drive 0 pulse(0 {vdd} 10.0999u 200p 200p 49.8n 100n)
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 10.255u 0 10.256u {vdd})
rrst rst_drive rst_n 1k
vinputs inputs vss 0
vweights weights vss 0
vwindow window vss 0

xcolumn vdd vss vcm clk
+ vcm vcm vcm vcm vcm vcm vcm vcm
+ vcm vcm vcm vcm vcm vcm vcm vcm
+ weights weights weights weights weights weights weights weights
+ weights weights weights weights weights weights weights weights
+ weights weights weights weights weights weights weights weights
+ thp thn outp outn rst_n window window window window window window
+ fire count0 count1 count2 count3 count4 count5 palmac_column
.include netlist/palmac_column.spice

* a step limit as in the column decks keeps ngspice from backing up across
* a sequencer event, which d_cosim refuses
.tran 1n 12u 0 0.5n

.control
save v(vbn) v(vbcn) v(vbp) v(vbcp) v(vbcm) v(outp) v(outn) v(vcm)
+ v(xcolumn.vbn) v(xcolumn.vbcn) v(xcolumn.vbp) v(xcolumn.vbcp) v(xcolumn.cmfb)
run

* bias cell alone: last time that a node is more than 1 % of its final value away from it
let bias_last = 0
foreach node vbn vbcn vbp vbcp vbcm
  let final = v($node)[length(time) - 1]
  let off = abs(v($node) - final) gt 0.01 * abs(final)
  let last = vecmax(off * time)
  if last gt bias_last
    let bias_last = last
  end
end

* column: its nodes ripple with the phases, so each is read once a cycle, 15 ns
* into phase 1, where the comparator reads the held output. The output common
* mode must be within 5 mV of its last reading, the others within 1 %.
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let cycles = 19
let first = 10.1u + 15n
let column_last = 0
foreach node xcolumn.vbn xcolumn.vbcn xcolumn.vbp xcolumn.vbcp xcolumn.cmfb
  let at_end = first + (cycles - 1) * 100n
  meas tran final find v($node) at=$&at_end
  let k = 0
  while k lt cycles
    let at = first + k * 100n
    meas tran reading find v($node) at=$&at
    if abs(reading - final) gt 0.01 * abs(final)
      let column_last = at
    end
    let k = k + 1
  end
end
let at_end = first + (cycles - 1) * 100n
meas tran cm_final find cm at=$&at_end
let k = 0
while k lt cycles
  let at = first + k * 100n
  meas tran reading find cm at=$&at
  if abs(reading - cm_final) gt 0.005
    let column_last = at
  end
  let k = k + 1
end
let cm_offset_mv = cm_final * 1000
echo "cm_offset_mv = $&cm_offset_mv"

* settled at the first reading after the last one out of its band; nodes
* settled before the ramp ended count as zero
let settled = bias_last
if column_last gt 0
  let column_settled = column_last + 100n
  if column_settled gt settled
    let settled = column_settled
  end
end
let start_us = (settled - 10u) * 1e6
if start_us lt 0
  let start_us = 0
end
let bias_us = (bias_last - 10u) * 1e6
echo "bias_start_us = $&bias_us"
echo "start_us = $&start_us"
.endc
.end
