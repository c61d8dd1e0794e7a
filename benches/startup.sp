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
.tran 1n 5.12u 0 0.5n

.control
save v(outp) v(outn) v(vcm) v(vdd) v(xcolumn.strobe)
+ v(xcolumn.vbn) v(xcolumn.vbcn) v(xcolumn.vbp) v(xcolumn.vbcp) v(xcolumn.cmfb)

* Its nodes ripple with the phases, so each is read once a cycle at the same
* phase, 0.5 ns before the strobe, where the comparator reads the outputs. A
* fixed 15 ns after clk landed just after the chop edge at ff_hot, where vbcp
* differs by 5 % between the two chop states. The strobe's delay after clk is
* taken from the latest cycle. A node has settled at the first reading from
* which every later one stays within its band of the latest, 5 mV for the
* output common mode and 1 % for the others. The run pauses every second
* reading and stops once ten readings in a row have held, or at the reading
* 5 us after the ramp, the limit.
let first_clk = 0.1u
let steady = 10
let limit_index = 49
let check = steady + 1
let settled = 0
let done = 0
let started = 0
while done = 0
  let latest_clk = first_clk + check * 100n
  let pause = latest_clk + 45n
  set pause = "$&pause"
  delete all
  stop when time > $pause
  if started = 0
    run
    let started = 1
  else
    resume
  end
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  let strobe_at = -1
  meas tran strobe_at when v(xcolumn.strobe) = half rise = 1 from = $&latest_clk
  if strobe_at lt 0
    echo "no strobe in the cycle from $&latest_clk s"
    quit 1
  end
  let first = first_clk + strobe_at - latest_clk - 0.5n
  let cm = (v(outp) + v(outn)) / 2 - v(vcm)
  let at_latest = first + check * 100n
  let settled = 0
  foreach node xcolumn.vbn xcolumn.vbcn xcolumn.vbp xcolumn.vbcp xcolumn.cmfb
    meas tran latest find v($node) at=$&at_latest
    let k = 0
    while k lt check
      let at = first + k * 100n
      meas tran reading find v($node) at=$&at
      if abs(reading - latest) gt 0.01 * abs(latest)
        let settled = max(settled, k + 1)
      end
      let k = k + 1
    end
  end
  meas tran latest find cm at=$&at_latest
  let k = 0
  while k lt check
    let at = first + k * 100n
    meas tran reading find cm at=$&at
    if abs(reading - latest) gt 0.005
      let settled = max(settled, k + 1)
    end
    let k = k + 1
  end
  if check - settled ge steady - 1
    let done = 1
  else
    if check ge limit_index
      let done = 1
    else
      let check = check + 2
      if check gt limit_index
        let check = limit_index
      end
    end
  end
end

meas tran cm_final find cm at=$&at_latest
let cm_offset_mv = cm_final * 1000
echo "cm_offset_mv = $&cm_offset_mv"
let held = check - settled + 1
echo "steady_readings = $&held"

* settled at the first reading in band, from the end of the ramp; a run that
* reaches its limit before ten readings have held has not settled, and gives
* no figure
if held ge steady
  let start_us = (first + settled * 100n - 0.1u) * 1e6
  echo "start_us = $&start_us"
else
  echo "not settled: $&held steady readings at the 5 us limit"
end
.endc
.end
