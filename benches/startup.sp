palmac start-up: the column on a 0.1 us supply ramp

* column
vsupply vdd_source 0 pwl(0 0 0.1u {vdd})
rsupply vdd_source vdd 0.2
vground vss 0 0
vcm_source vcm_drive 0 pwl(0 0 0.1u {vcm})
rcm vcm_drive vcm 50
ccm vcm 0 20p
vthp thp_drive 0 pwl(0 0 0.1u {vcm+0.2})
rthp thp_drive thp 1k
vthn thn_drive 0 pwl(0 0 0.1u {vcm-0.2})
rthn thn_drive thn 1k
vclk clk_drive 0 pulse(0 {vdd} 0.0999u 200p 200p 49.8n 100n)
rclk clk_drive clk 100
vrst rst_drive 0 pwl(0 0 0.255u 0 0.256u {vdd})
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
.options klu
.tran 1n 5.53u 0 0.5n

.control
save v(outp) v(outn) v(vcm)
+ v(xcolumn.vbn) v(xcolumn.vbcn) v(xcolumn.vbp) v(xcolumn.vbcp) v(xcolumn.cmfb)
run

* its nodes ripple with the phases, so each is read once a cycle at the same
* phase, 15 ns after clk rises, over 55 cycles that run past the 5 us limit.
* The output common mode must be within 5 mV of its last reading, the others
* within 1 %.
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let cycles = 55
let first = 0.1u + 15n
let at_end = first + (cycles - 1) * 100n
let column_last = 0
foreach node xcolumn.vbn xcolumn.vbcn xcolumn.vbp xcolumn.vbcp xcolumn.cmfb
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

* settled at the first reading after the last one out of its band, from the
* end of the ramp
let start_us = (first - 0.1u) * 1e6
if column_last gt 0
  let start_us = (column_last + 100n - 0.1u) * 1e6
end
echo "start_us = $&start_us"
.endc
.end
