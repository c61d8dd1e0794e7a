Design failures
===============

Each failure met while building the column, with its cause and the fix that was made.

Integrator and bias
-------------------

The first OTA reached only 48 to 50 dB.
  Its top sources and PMOS cascodes were pfet_01v8_lvt, whose intrinsic gain is 8 to 21 at
  0.3 V and falls further at long L. They are pfet_01v8 now (gm/gds 66 to 86 at L 0.5 to 1).

The bias did not start at ss_cold.
  The start-up device ran from vbp to vbn and, once on, held both at 0.54 V, a stable state
  that source stepping found. It now injects current from vdd into vbn.

The output common mode was 53 mV off.
  vbcm came from a plain diode while the OTA's top sources work at 0.23 V. It now comes from
  a one-tenth copy of an OTA half with the same finger widths, which leaves 3 mV at tt.

The CMFB gates passed neither vcm nor vbcm at 1.6 V and -40 C.
  Built from standard devices, they left the common mode 44 mV high. Every CMFB gate now
  uses nfet_01v8_lvt and pfet_01v8_lvt.

The gain-boosted OTA lost its phase margin in hold and reset.
  With low-Vdsat sources, cascodes and sinks, replica shift voltages and four boosters, the
  schematic reached 74.5 to 81.7 dB over +/-0.4 V a side and 66.1 to 79.9 dB at +/-0.52 V,
  but unity_phase_margin fell to 22.0 (tt), 42.8 (ss_cold), 30.7 (ss_hot) and 18.3 deg
  (ff_hot). The boosters' unity-gain frequency (about 30 MHz) lies below the hold and reset
  crossover (about 180 MHz), and the folding-node and pair-drain poles take the rest. Three
  attempts were made: smaller top sources and cascodes with the output chopper moved to the
  pair drains (ss_hot 15.8 to 26.8 deg), four times the booster current (the boosters peaked
  near 200 MHz, reverted), and 0.6 pF on each output with wider chopper gates (30.7 deg at
  ss_hot, settling 81.3 ns at ss_cold). The design did not land, and the first-cut OTA stays.

A two-stage OTA met the gain but lost settling and the reset.
  A fourth attempt put a Miller-compensated output stage (pfet_01v8_lvt drivers, 200 uA a side,
  1.4 pF and 0.7 kohm) behind the chopped folded cascode, with a common-mode loop of its own on
  the first stage. On the schematic it reached 84.5 to 88.0 dB over the swing and 78.5 to
  86.4 dB at the edges at tt, ss_hot and ff_hot, with unity phase margin 50.6 to 60.1 deg and
  1.045 mA at tt. The Miller capacitors lowered the integrating crossover from 50 to 37 MHz at
  tt, so settle went from 55.9 to 71.8 ns at ss_cold, and the first stage's slew (about
  140 V/us) did not clear a full-scale output in reset, which left the summing nodes 84 mV
  apart: dot read 13.3 % at ss_cold and 20.9 % at ss_hot. About twice the current would be
  needed, which the supply row does not allow, and the stability deck did not converge at
  ss_cold. The design did not land.

The single-cycle error missed 2 % at 1.6 V and 85 C with typical and fast transistors.
  The four corners set typical and fast transistors only at 1.8 and 1.95 V. At 1.6 V and 85 C
  the dot bench read 2.78 % (tt) and 3.61 % (ff), where the 240/1 top source alone needed
  0.21 V of Vdsat of the 0.28 V above a +0.52 V output at ff and left the pmos cascode 121 mV
  into triode. A top source of four times the width (960/1, 0.12 V of Vdsat) with the sinks
  and nmos cascodes at half their density read 1.65 and 2.01 %, but unity_phase_margin fell to
  38.2 deg at ss_cold. Near triode a top source's Cgd rises steeply (0.72 pF at 0.10 V of Vds
  against 0.12 pF at 0.19 V for 960/1 at ss_cold), and the folding-node pole moved into the hold
  and reset loops. A 720/1 top source with more drop on R3 read 1.58 and 1.94 % at 44.8 deg,
  and with still more drop 2.12 % at ff and 46.3 deg, since the constant-gm bias lowers the top
  sources' Vds at cold and raises their Vdsat at hot. The same W/L at two thirds of the width
  (480/0.67) has less Cgd and kept 49.8 to 50.3 deg, but with 60 squares on R3 settle read
  45.5 ns against 45.0 ns. With MP5 at the cascodes' density and 96 squares on R3, so that the
  drop on R3 alone sets the top sources' Vds, and 72/0.15 output chopper switches (9 in place of
  14 mV at ff), the dot bench reads 1.86 % at ff, settle 42.8 ns and unity_phase_margin
  49.3 deg at ss_cold (signoff sim of each bench, schematic leaves with the extracted array).
  R1 went from 28 to 25 squares to keep the current with the nmos diode at twice its width,
  and ota_offset reads 1.08 mV, as before.

The boosted OTA's offset was 5.37 mV sigma.
  Its top sources and sinks sit only 15 to 45 mV above Vdsat, so each booster's input offset
  becomes a current error that the chopper of the input pair does not reach. Booster pairs of
  sixteen times the area gave 3.13 mV in a trial whose phase margin was not checked.

The input chopper switches barely conducted near vcm at ss_cold.
  A 10/0.15 um nfet_01v8_lvt read 3.4 kohm at 0.83 V and 7.7 kohm at 0.86 V at 1.6 V and
  -40 C, and a 10/0.35 um pfet_01v8_lvt with its well at vdd 6.8 kohm. Each switch is now a
  transmission gate of 72 um a side, about 0.2 kohm, with the pfet well tied to its x side, and
  local inverters drive the gates so the chop lines stay light. The first 24 um gates cost
  13 deg of unity phase margin.

The output chopper took headroom from the top sources.
  Placed at the cascode sources, its drop cut the top sources' 33 mV margin and about 2 dB of
  gain. The switches are 48/0.15 um pfets (about 10 mV) and the folding node was moved down
  through MP5 of the bias cell.

The chopper cost gain at tt.
  dot at tt went from 1.09 to 1.25 %, all of it the chopper's gain loss (1.27 % with the
  chopper alone). A pmos cascode at L 0.5 um gave the gain back (65.0 dB) but unity phase
  margin fell to 40.2 deg, so it was not taken.

A density-matched MP5 put the top sources in triode at twice the OTA current.
  The top end read -14 mV of Vds - Vdsat and 52.6 dB at the centre. MP5 is 2/0.35 um.

A replica cascode left at its old size stopped the stability deck.
  Source stepping failed and ngspice fell into a transient operating point. MR2 follows the
  OTA's cascode.

Settling stays above 40 ns at ss_cold.
  Twice the OTA current took settle from 105.4 to 76.4 ns, and with the complementary transfer
  gate (below) to 57.6 ns. Three times the current reached 64.5 ns without the transfer gate
  but unity phase margin fell to 40.1 deg in reset, where the reset pair closes the loop, and
  ten-times input chopper switches gave only 41.1 deg. The remaining tail has a time constant
  of about 10 ns at any step size: a doublet of the transfer switch's resistance and the
  top-plate capacitance, with the summing nodes 34 mV above vcm.

The chopper removed little of the drift at full weight.
  32 zero-input cycles at full weight drifted up to 281 mV over 30 samples at ss_cold, against
  302 mV before. The OTA chops its pair and top sources, but the sinks and nmos cascodes are
  not chopped and leave 0.44 mV sigma, which each full-weight transfer multiplies by about 4.4.
  The rest is not traced, and the record stays missed. The nominal drift of the fixed-weight
  record rose from 1.2 to 22.0 mV over 60 cycles and kept its sign when the weights changed
  sign. Both came mostly from the held sum's growth (below): with the strobe ending at seqclk
  the fixed record drifts 1.9 mV and the zero record up to 140 mV.

Capacitor array
---------------

The reset pair at 3/1 um left up to 14 % of the last output at ss_cold.
  It was cut from 12/4 um because its drain-to-source wiring adds about 2.9 fF, 0.4 %, to Cf.
  At tt it settled, but on the extracted array at ss_cold each output kept part of the one
  before (the dot bench read 14.2 %). It is back at 12/4 um (8.71 % at ss_cold, all of it the
  OTA's smooth gain error).

The capacitor ratios of the drawn array read low.
  Coupling from the outputs to the summing nodes adds to Cf, and each two-unit capacitor has
  less fringe than a feedback unit. Partial contacts on the reset pair changed nothing, the
  3/1 um reset pair (above) was given up, and moving the output drop 1.8 um from the x_p
  metal4 went with it. ratio_error read 0.44 to 0.52 % over 30 samples at tt against 0.10 %.
  The reset is now a T-switch whose middle node is tied to vcm while rst is low, with its outer
  gate and the output track beyond the transfer pfet. The extracted array couples outp to x_p
  by 31.84 fF and to sp by 0.30 fF, against 32.0 fF of the seven feedback units' own fringe,
  and ratio_error reads 0.020 to 0.066 % over 30 samples at tt.

The reset T-switch at 24/8 um a gate kept part of the last output at ss_cold.
  Two series gates of a 24 um nfet_01v8_lvt and an 8 um pfet_01v8, each twice the old single
  pair, left -0.64 % of a 0.36 V output in the zero-weight cycle after it on the extracted
  array at ss_cold (dot residual 0.83 %, against -0.25 % and 0.52 % with the single 12/4 um
  pair). rst is high for only about 11 ns there. Above vcm the outer nfet's source rides on the
  middle node, up to 1.19 V, so the pfets carry that side. 36 um nfets left -0.42 % (residual
  0.69 %) and 36/4 um a residual of 0.89 %. 36/16 um read 0.43 % and 36/24 um 0.22 %, where a
  full-scale cycle leaves +0.05 % of itself in the next one, so the gates are 36/24 um. Their
  capacitance on x costs 2 ns of settling at ss_cold (59.0 against 57.0 ns).

The transfer nfet lost its drive at ss_cold.
  With the inputs at vcm - 50 mV the summing nodes rise toward 0.85 to 0.9 V, where the
  20 um nfet_01v8_lvt reads 2.7 to 12.7 kohm at 1.6 V and -40 C, and the full-scale step took
  103 ns to settle. A 20/0.35 um pfet_01v8_lvt on phi2eb beside each transfer nfet holds the
  pair at 1.1 kohm or less from 0.8 to 0.9 V (settle 77.7 ns, dot at ss_cold 8.71 to 4.13 %).
  A 40 um pfet made the settled output creep and moved the vcm + 50 mV settled value by
  0.92 %, so 20 um was kept. With the T-switch in place a 30/30 um pair settled in 57.5 ns
  at ss_cold against 59.0 ns, moved the vcm + 50 mV settled value by 0.04 %, and the dot
  bench's full-scale cycles at vcm - 50 and vcm + 50 mV read -1.10 and 1.22 % against -1.30
  and 1.31 % (dot 1.38 % against 1.50 %), so the pair is 30/30 um.

The gate jumpers coupled to the p and n bottom plates unequally.
  The n-side device of each gate cell was a copy of the p-side one, not its mirror, so each
  gate line saw up to 88 aF more of one side's bottom plates. Mirrored devices bring it to
  10 to 55 aF. Gate lines run side by side down to pins at the bottom edge crossed the rails
  and raised it to 437 aF, and were taken out.

Magic reused device cells left in its folder.
  A second run drew old devices and gave thousands of false DRC errors. make draw starts from
  an empty build/layout.

Metal3 near a MIM capacitor broke capm.11.
  Metal3 not tied to a capacitor must keep 1.34 um from it. The inner dummies are tied through
  metal4, and every bottom-plate line lands on a metal3 tab just outside its plate.

The switches did not settle at ss_cold.
  With 1/2 um bottom-plate gates, 4 and 8 um summing switches and a 1/2 um reset gate, the
  single-cycle error was 20 % at ss_cold, because nfet_01v8_lvt with 0.8 V of gate drive and
  0.8 V of body bias barely conducts at 1.6 V and -40 C. The summing switches are 20 um and
  the reset nfet 12 um.

The bottom-plate gates had a dead zone near 0.9 V.
  pfet_01v8 measured 0.54 Mohm um there at ss_cold and left 0.085 % of error. The PMOS side is
  pfet_01v8_lvt at L 0.35 um, which leaves 0.0027 %.

A smaller sample switch left a residue.
  A 10 um phi1e switch, tried to halve its injected charge, left 151 ppm at ss_cold and is
  back at 20 um.

Comparator and clocks
---------------------

The four-input StrongARM follows the output common mode.
  On the thresh bench, with outputs 10 mV either side of thresholds of 0.1, 0.4 and 0.8 V,
  every case at vcm - 50 mV read below and every case at vcm + 20 mV read above (6 of 12
  wrong at tt, ss_cold and ff_hot). A comparator that samples the threshold on capacitors was
  tried three times. With its plates held on the outputs the tail's kick came back through
  switches at different voltages (48 mV at a 0.8 V threshold). With floating plates, release
  charge and slow plate settling near 1 V left 0 to 3 misses and comp_offset rose to 4.41 mV at
  ff_hot. A front end of twice the size gave 4.35 mV. A fourth attempt, a capacitive front end
  on a two-input StrongARM (below), met the row but was taken out, and the four-input
  comparator stays with the row open.

A capacitive front end met the threshold but loaded the outputs.
  Each gate, reset to half supply, was coupled by 1 pF to its output and by 1 pF to the other
  threshold, and the output plate moved to its own threshold at the strobe. threshold_misses
  read 0 at every corner and comp_offset 1.71 to 2.07 mV. But the output plates followed the
  outputs whenever the strobe was low, so each output carried 1 pF more through phase 2: at
  ss_cold dot went from 2.02 to 3.56 % and settle from 56.6 to 74.7 ns. The plates must join
  the outputs only in phase 1, which needs a phase input that the comparator does not have
  yet. Its own attempts follow.

One capacitor a gate let the tail's kick split the gates.
  With one plate a gate, moved from the output to the threshold at the strobe, 4 of 12
  decisions were wrong at tt: the tail's kick came back through the plate switches at thp and
  thn (1.0 and 0.6 V) at different rates, and the gates split by up to 40 mV during the
  decision. Each gate now has a second, cross-connected capacitor on the other threshold
  through an equal switch that is always on.

Plates moved to vcm for the decision starved their switches at ss_cold.
  A 1/2 um switch pair at 0.8 V on 1.6 V and -40 C is about 46 kohm, and the plates were up to
  330 mV off when the pair fired (6 of 12 wrong at ss_cold). The output plate now steps only
  from its output to its own threshold, through 8/16 um low-Vt pairs.

Gates reset to vdd gave 7.84 mV of offset at ff_hot.
  About 1.4 V of pair overdrive made the latch's mismatch count. The gates are reset to half
  supply from a 2 x 50/0.35 um res_high_po divider.

A larger latch bought no offset.
  An 8/1 um latch gave 1.95 mV against 1.84 mV at tt, and a 1 mV decision took 6.9 ns against
  7.1 ns to seqclk. The latch stays 4/0.5 um.

Plates returned as the strobe fell pulled the held sum toward the threshold.
  Their kick landed in the gap where the chopper switches and moved the held sum about 35 mV a
  cycle (column_fires 6 wrong at tt). The plates now stay on the thresholds about 5 ns longer.

The tail-switched StrongARM kicked 107 mV onto the held output.
  The tail switch draws about 100 fC from the 32 um2 gates, and the threshold lines and the
  integrator outputs have different source impedances, so the trip point moved by more than
  50 mV. Every input now has the same 2.3 kohm and 0.47 pF filter, so the kicks of the
  deciding pair are equal.

Clocked switches above the input pairs made the latch dominate.
  They cut the kick to 3 mV, but the input devices then sit in deep triode and several
  samples fell outside 50 mV. The tail switch with the filters was kept.

The set-reset latch made a 2 mV systematic offset.
  The cross-coupled NAND gates loaded the latch nodes by the state that dec held. Each latch
  node now drives an inverter, and the inverters drive a NOR latch.

The offset was 3.05 mV sigma with 16/2 um input devices.
  Input devices of 32/1 um at the same area give more gm, and 2 um2 latch devices bring it to
  2.14 mV at tt.

The reset window closed 0.26 ns after phi1e.
  It is now closed by the inverted clock, with larger gates, and ends 0.05 to 0.19 ns after
  phi1e, while the summing nodes are already held.

A full-scale cycle left about 0.3 % of itself in the next one at ss_cold.
  On the dot bench a cycle with every weight at zero read -3.8 mV after +1.011 V and +3.0 mV
  after -1.015 V at ss_cold, and under 0.5 mV at the other corners. A run of four cycles with
  the phases and the OTA's nodes saved showed that the reset window opened 30.4 ns after phi1
  at ss_cold (20.3 ns at tt), because its res_high_po and MIM delay is 1.5 times slower there,
  so rst was high for 11 ns before phi1e fell. The reset from full scale was still ringing, and
  4.4 mV stood across the reset pair when it opened. Opening the window 6 ns earlier in a copy
  of that run left +1.0 and -0.1 mV. The T-switch's 36/24 um gates (under the capacitor array)
  then cleared it within the 11 ns, but the comparator's plates slowed the reset loop and the
  zero-weight cycles read +2.0 and -1.7 mV again. The window now opens 5 ns after seqclk
  instead of 7 ns (18.2 ns after phi1 at tt, 27.5 ns at ss_cold), which gives the reset 17 ns at
  ss_cold, and the four-cycle run read +0.2 and +0.9 mV, the same sign after both signs of full
  scale, so what is left is offset.

The reset drivers were sized for the single reset pair.
  The T-switch puts about 0.3 pF on rst and 0.2 pF on rstb, five times the pair's, and the
  2/1 and 4/2 um inverters let rst fall 1.2 ns after phi1e at ss_cold in the column, with rstb
  rising well before rst fell, so the vcm tie conducted while the gates were still on. The
  inverters are 8/4 and 16/8 um, and the clock generator's bench loads rst and rstb with the
  T-switch's gates; rst now falls 0.15 to 0.36 ns after phi1e.

Sampling plates straight on the StrongARM's gates missed 3 of 12 decisions at tt.
  The plates sat on the outputs in phase 1 and on the thresholds in phase 2, with their top
  plates released from vcm by phi2e, and took the row's common-mode cases. But the tail's
  turn-on pulled each floating top plate down by 60 to 80 mV, and that charge flowed through the
  output switches, whose resistance differs when the outputs sit 0.8 V apart. With lvt 4 / 8 um
  switches the top plates split by 10 mV during the decision (thresh at tt). At 16 / 32 um the
  row was met at tt but missed 1 at ss_cold, and a bisection on the comp deck's circuit at tt
  put the offset at a 0.8 V threshold at 7.5 mV; 32 / 64 um gave 3.3 mV, and a dummy device on
  each top plate that gives up its channel at the strobe gave 3.7 mV. A static preamp now sits
  between the plates and the StrongARM, so the strobe's kick stays off the plates.

A preamp on 21 kohm loads gave 2.74 mV of offset sigma at tt.
  Its outputs sat less than 0.2 V below vdd, so the StrongARM pair was overdriven and the
  latch's mismatch counted, as with the gates reset to vdd. Loads of 56 kohm on a 10 kohm tail
  hold the pair's gates at 1.34 V at tt (operating point), and comp_offset reads 1.19 to
  1.22 mV at the four corners.

Chop left 0.04 ns before seqclk when the toggle was clocked by late10 and seqclk.
  The slave's pfet opened as late10 fell, one gate ahead of seqclk. The toggle now has its own
  complement of seqclk, one gate late, and chop leaves 0.20 to 0.50 ns after seqclk.

A strobe 5.5 ns after phi1 read full-scale outputs up to 10.6 mV short at tt.
  Each plate, 1 pF in series with the preamp gate, steps by the output less its threshold when
  it joins, up to 0.91 V at full scale against a 0.8 V threshold. That pulled the held output
  about 340 mV toward the threshold, and the OTA's
  hold loop recovered with a tail of about 3 ns. The mc deck at tt (nominal, extracted array)
  read -1.0046 V for a full-scale cycle that the four-input comparator's column read as
  -1.0152 V, and its gain error went from -1.28 to -1.85 %. The strobe now comes 10 ns after
  phi1 and seqclk 13 ns, with the reset window still at 20 ns, and the same cycle reads
  -1.0128 V (gain error -1.43 %).

Plates with floating top plates cost the reset loop its phase margin.
  The four-input comparator's 2.3 kohm and 0.47 pF filters loaded each output in every phase.
  Plates whose top plates float put only the plate in series with the preamp gate on the
  outputs, and unity_phase_margin (stab, reset loop) fell from 53.7 to 42.6 deg at ss_cold and
  from 52.0 to 44.6 deg at ss_hot. A 2.3 kohm resistor in series with each plate gave 44.2 deg
  at ss_cold, and more resistance less (42.7 deg at 6.9 kohm, 40.2 deg at 15 kohm). With
  0.5 pF from each top plate to vss the margin was 58.3 deg, and 52.1 deg behind the 2.3 kohm
  resistor, which read a full-scale output 3.4 mV further short at tt (mc deck, nominal). Each
  top plate now has 0.25 pF to vss and no resistor: 50.9 to 51.7 deg at the four corners,
  with the same full-scale reads as without it.

Column
------

The first firing after release was missed at tt.
  The cmfb node floats at the operating point and came out at 0.81 V against 0.70 V, so the
  output common mode was still 81 mV low at the first strobe. A four-input StrongARM scales
  the threshold by the ratio of the overdrives of its two pairs, so 0.41 V against a 0.3 V
  threshold did not fire. The decks start the cmfb node at vcm - 0.1 V and hold the column in
  reset for four cycles. The sensitivity of the threshold to the output common mode stays a
  property of the comparator (about 4 % of the threshold for 10 mV at 0.25 V of overdrive).

An operating point before the transient stopped the sequencer.
  d_cosim does not restart after ``op``, so the cmfb start cannot be read from the bias in the
  deck, and it is set from the typical corner instead.

Column decks reported time reversals from the co-simulation.
  ngspice steps back a fraction of a nanosecond after a rejected time point. With a 1 ps
  precision the Icarus shim reports any such step as an error, though it carries on. The
  sequencer's precision is 1 ns, which is the shim's tick.

The stability deck stalled in its operating point.
  Dynamic gmin stepping ran for over ten minutes on nine copies of the integrator, though each
  converged alone in two seconds. The deck sets gminsteps to 0, so source stepping finds the
  point in about 15 s.

Sequencer and co-simulation
---------------------------

The sequencer never left reset in its first co-simulation.
  d_cosim gives the first node of its list to the leftmost bit of the vector, so with vectors
  declared ``[8:0]`` the clock landed on a window bit. The wrapper now declares its vectors
  ``[0:8]``, in the order of the nodes.

The reset test reported unknown outputs that were not unknown.
  Icarus 13 returns true from ``$isunknown`` on some concatenations of known bits. The bench
  tests the reduction XOR of the outputs against ``x`` instead.

A second transient in one deck left the sequencer's outputs at zero.
  d_cosim does not restart its Icarus process for a second ``tran``. The start-up bench keeps
  one transient and holds the column unpowered until its own ramp, which costs little.

One mismatch sample ran with the strobe never enabled.
  In sample 30 of the mc bench at ss_cold (CI run of the comparator on plates) cmp_en stayed low
  and fire high from the first cycle after release, so no strobe came and the run had no figure.
  The input bridge passes seqclk through its unknown band in about 0.09 ns, and in that sample
  the band straddled a 1 ns tick of the shim (148.92 to 149.01 ns), so Icarus saw 0 to x and x to
  1 as two rising edges. The first armed the sequencer and the second fired it, and the
  cmp_en event of the first was lost on the analog side. The shim now reads an unknown bit as
  0, the same deck then strobed in every cycle after release, and a bench of the shim
  (tb/palmac_seq_cosim_tb.sv) clocks it through an unknown bit across a tick.

The wrapper's outputs were unknown until the first seqclk with rst_n low from time zero.
  The wrapper passed rst_n as its bit compared with 1, which reads 0 from the first instant, so
  the sequencer's always_ff never saw a falling edge of rst_n and nothing reset before the first
  clock. The bench of the sequencer let rst_n go from x to 0 at 0.5 ns, which is an edge, and
  checked only after it. The wrapper's rst_n now starts high and follows its bit from the first
  time step, and the seq bench checks the wrapper with every input low from time zero and no
  clock. In the column runs rst_int is now high from time zero rather than shown as 0 V until
  the first seqclk: settle at ss_cold read 42.5 against 42.8 ns, dot at ss_hot 1.300 against
  1.299 %, mc at ss_hot 2.08 to 3.59 % against 2.08 to 3.60 %, and start-up at ff_hot stood
  18.0 mV above vcm at its limit, as before (signoff sim of each bench).

Benches
-------

The held output was read inside the comparator's kickback.
  The decks read vout 15 ns after clk rises, after the strobe at every corner. The decks now
  write their waveforms and the post-processors read each output 0.5 ns before the strobe's
  rising edge found in the same run. dot at tt went from 1.41 to 0.50 % on the schematic.

Settling was judged against the end of its own window.
  The settle bench now stretches the low half of the step cycle by 400 ns and judges against
  the value 1 ns before the next clk rise. The value at phi2 falling was tried first and lay
  inside the kick of the summing switches opening, which read as 441 ns.

The stab bench lost its operating point at ff_hot with the 480/0.67 top sources.
  The first operating point was found, but the one that the ac run repeats after the
  capacitors are altered failed in source stepping and in the transient operating point that
  followed. More Newton iterations (itl1 = 300 or 500) did not help in signoff's own start-up
  file. Gmin stepping left on found it at every corner in about 85 s a run, after failing
  first and handing over to source stepping, and a 100 Gohm shunt in place of 1 Tohm found it
  in 30 s but moved unity_phase_margin by up to 1.7 deg. The bench now keeps gmin stepping off
  and gives source stepping 1000 steps (itl6), which finds it at every corner in about 65 s
  with the same margins as gmin stepping, and the first landing's margins moved by at most
  0.25 deg.

The stab bench hung at ff_hot on the extracted array.
  Source stepping failed on the operating point that ngspice repeats before the ac run, and
  the transient operating point that followed ran past 25 minutes in CI. A 1 Tohm shunt on
  every node (rshunt) mended ff_hot but not ss_hot, and more Newton iterations (itl1) or
  dynamic gmin stepping did not help. With KLU as well, every corner runs in under two
  minutes, with phase margins within 5 degrees of the first landing's.

xschem netlisted ports in the order of the old symbol.
  make_symbol writes only where no symbol exists and orders pins by their height on the
  sheet, and the netlist's .subckt line follows the symbol. make symbols deletes each symbol
  first, and the column netlist follows the new orders.

Fire flags read as zero and a stray file appeared in the run folder.
  In an ngspice control block ``>`` redirects output, so ``let fired = flag > half`` wrote a
  file. Comparisons in control blocks use ``gt`` and ``lt``.

The start-up bench gave 1.97 us at every corner.
  It held the output common mode to 10 mV about vcm at every time point, but the common mode
  ripples with the phases and settles 0 to 36 mV below vcm at the strobe, so the band was
  never kept and the figure was the end of the run. The column's nodes are now read once a
  cycle, 15 ns into phase 1, and each must stay within its band about its last reading.

The start-up bench could not report more than about 1.9 us.
  Its window ended 1.9 us after the column's ramp and each node was judged against its own
  last reading, so a node still moving at the end counted as settled there. At ss_cold the
  figure was the end of the window (1.92 us). The column's window now runs 5.5 us after its
  ramp, past the 5 us limit, and reads 2.02 us at ss_cold. The bias cell's 10 us ramp, which
  kept the whole column powered off and simulated for 10 us, moved to a deck of its own
  (row bias_startup), judged 6 us after its ramp.

The start-up bench read its nodes inside the chop edge at ff_hot.
  It read every node 15 ns after clk rises, which at ff_hot is about 2 ns after seqclk and the
  chop edge, so vbcp read 0.714 and 0.677 V in alternate cycles, 5 % apart, and the run went to
  its 5 us limit without a figure (1046 s of a signoff sim run). The output common mode itself
  had held within 3 mV from about 1.5 us. The bench now reads every node 0.5 ns before the
  strobe, at the strobe's delay after clk in the latest cycle, and start-up reads 2.12, 3.62,
  2.62 and 1.61 us at tt, ss_cold, ss_hot and ff_hot (signoff sim of the bench on this version).

make column and make mc stopped without their tables.
  signoff names a run folder after the supply given with ``--at`` (tt_vdd_1.8), which the
  column target did not look for, and it exits 1 when a row is missed, which stopped the mc
  target before it counted the samples. Both targets now print their table from whatever run
  folder the bench left and then return signoff's status.

Decks typed out by the pattern writer did not parse.
  The piecewise-linear sources lacked their closing parenthesis. The writer's test, which
  matches whole source lines, found it.

The settle pattern kicked its own settled value.
  The inputs of the cycle after a stretched one changed 45 ns before its clk rise, which is at
  the end of the stretched phase 2, 44 ns before the settled value was read. The kick was
  0.09 % of the step on this design and 398 ns of settling with a trial 60 um transfer switch.
  The change after a stretched cycle now keeps its place 5 ns after clk falls, as in a normal
  cycle, and settle reads 55.9 ns at ss_cold (57.6 ns before).

Relaxed time-step control moved the column's figures.
  ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices, and ``set xtrtol=7``
  restores it. The dot deck at tt then ran 16 % faster, but its largest residual went from
  0.051 to 0.085 % and two threshold decisions changed, so the column decks keep trtol at 1.
  At ss_cold the same setting ran the deck 45 % faster and moved its error from 2.020 to
  2.102 % with two threshold decisions changed. ``.options bypass=1`` ran it 16 % faster at
  2.051 %, and a step limit of 1 ns in place of 0.5 ns ran it 6 % faster at 2.006 %. None of
  them is used.

The mismatch bench never put full scale of each sign in both chop states.
  Its three full-scale vectors put +1.03 V twice in one chop state and -1.03 V once in the
  other, and an offset that changes sign with the chop state adds to the gain error in one
  state and takes from it in the other. In some samples a near-threshold cycle in the other
  state gave the worst error of the run (4.64 % at 0.78 V at ss_cold, against 4.20 % at full
  scale). The bench now runs full scale of both signs in both chop states, through and crossed
  switches, with the chop pair of zero input. Given a sign and a chop state the error of a
  linear column is largest at full scale or at zero input, so these six cycles decide the row.
  The crossed -1.03 V cycle, which the old bench never ran, is the worst in 18 of 30 samples at
  ss_cold and 14 of 30 at ss_hot, and the samples within 2 % fell from 18 to 4 at ss_cold and
  from 1 to 0 at ss_hot. The decisions near the thresholds over mismatch moved to make sweep.

CI went over its CPU budget with the comparator on plates.
  The clean-clone run spent 10,337 CPU seconds against 10,000. One mc run alone on an idle
  machine costs 6 % more than before, so the design adds little per run. The start-up bench at
  ff_hot now runs to its 5 us limit (572 s against about 240 s), because the column does not
  settle there, the dot pattern has three more cycles, and the machine ran the same work in
  6,971 and 8,770 s before. Not repaired yet. The start-up at ff_hot is the first to trace.

CI needed about 150 minutes on two cores.
  The clean-clone run of the drawn column spent about 18,000 CPU seconds, 9,100 of them in the
  60 mismatch runs of 1.7 us of column each. A column run's cost follows its time points and
  iterations (2.7 s of a 137 s run is start-up), so every column deck now runs only the time in
  which its figures are read. The decks in CI start their first cycle 20 ns after the initial
  condition instead of 100 ns and end 50 ns into the idle cycle instead of a whole cycle later,
  the mismatch deck starts after one reset cycle instead of four, and the start-up deck stops
  once every node has held its band for ten readings. Eight mismatch runs at once took 22 %
  more CPU time each than four, so CI runs the column's benches on half the cores. The
  clean-clone runs with these cuts spent 10,040 and 10,077 CPU seconds, because a run's cost
  follows its clock edges and not its length: the 20 ns start removed 3 % of the column's time
  but 1 % of its time points. The mismatch deck then went from eleven judged cycles to six
  (see above), which took CI to 6,971 CPU seconds.

The sequencer's flow put hold buffers on every output.
  With an output minimum delay of 0 and 0.5 ns of uncertainty, rst_int used 3.70 ns of its
  4.5 ns budget at the slow corner (setup slack 0.80 ns). Nothing reads the outputs near
  seqclk, and the strobe reads cmp_en 7 ns before it, so the minimum output delay is 5 ns and
  the setup slack is 1.857 ns.

The sequencer's bench missed two planted slips at first.
  A count that no longer held at 63 and a model firing at a sum exactly on the threshold both
  passed, because no run held window 0 for 63 cycles and no sum landed on the threshold. A
  70-cycle case, a window-63 case and an exact-threshold case were added, and both slips are
  now caught. Two further slips (``fired = dec`` and ``fire <= dec``) still pass. They are
  equivalent to the design, because cmp_en is high whenever the sequencer is armed.

The plots could not read held outputs from the inl run's log.
  In inl mode tools/cycles.tcl prints only the gain and the INL, not each held output, so
  tools/plots.tcl reads the held outputs again from the run's waveform and checks its worst
  INL against the one printed.

A dry run of make sweep started the long records.
  A recipe line that contains ``$(MAKE)`` runs even under ``make -n``, and the sweep recipe was
  one logical line that called the model's records, so ``make -n sweep`` started the 30-sample
  zero record on eight cores. The model's records are now a prerequisite of sweep, and no
  recipe calls make again.

Test files redefined each other's helpers.
  tests/all.tcl runs every file in one interpreter, so a helper procedure of one file replaced
  another's of the same name. Each file's helpers now have names of their own.

Model
-----

The model missed 1 % with its offset from a straight line and its leak from one hold.
  Fitted from the intercept of six single-cycle transfers, one 0.55 V hold and a fit deck at a
  0.9 V threshold, it read 1.68 % at tt and 4.42 % at ss_cold. At ss_cold the two full-scale
  ends compress unequally, so the intercept came out at -2.1 mV, and the leak read -2.84 % at
  tt against about -2.4 % in the comparison.

An offset from a zero-sum transfer carried an even-order term.
  Inputs of +/-0.3 V that sum to zero gave +2.1 mV at ss_cold, and the leak, still fitted at
  the 0.9 V threshold, read -2.53 % (3.63 % at ss_cold). The fit deck now runs at the
  comparison's 0.4 V threshold and takes the offset at zero input.

One offset can't stand for every switch state.
  Zero-input transfers leave +1.9 mV with the switches through, -0.2 mV crossed and -0.1 mV
  parked at ss_cold, and the model adds one mean each cycle, the parked hold cycles included.
  The offset now averages the three states, which leaves 1.035 % at ss_cold. At ss_hot the
  held sum grows much less near -1 V than the fitted leak says, and the model misses by
  2.39 %.

The held sum grew in a hold.
  Every corner fitted a negative leak (-1.8 to -2.7 % a cycle). In the model's pattern at tt
  an eight-cycle hold climbed from 0.231 to 0.279 V, where the plan expected a loss of about
  0.2 % a cycle, and over a 63-cycle window a held 0.25 V would have reached the largest
  threshold. No locked row saw it, since the column bench holds 0.15 V for nine cycles. The
  strobe ended with phase 1, so the comparator's reset kicked the held output by about 17 mV
  (and the summing nodes by 7 mV) just before the chop edge in the gap, and the chopper
  swapped the pair's gates while the loop was still recovering. With the chopper held, the
  same hold lost 0.32 % a cycle, and with break-before-make chop edges it still gained 3.5 %.
  The strobe now ends at seqclk, 27.6 to 39.0 ns before phase 1 ends, and the hold loses
  0.57 % a cycle at tt.

The model bench could not find its patterns.
  signoff starts a command in the project's root but the bench changes into its run folder,
  so the patterns are now found from the script's own place.

The model's tests left a folder in the project's root.
  tcltest's temporary directory is the current one, so the Icarus runs of the tests now go
  under build/tests.

The model missed at ss_hot after a negative full-scale cycle.
  With the strobe ending at seqclk the model meets 1 % at tt, ss_cold and ff_hot (0.28 to
  0.66 %), but at ss_hot the three cycles after -1.0 V land 12 to 20 mV above the model
  (2.02 %). The OTA's gain at the swing ends is 29.5 dB there, so a transfer that ends near
  full scale leaves charge that the model's one gain term cannot carry.

The model voided its OTA run on a stepping warning.
  With the 480/0.67 top sources the operating point of the OTA's offset run at ss_cold fails
  in gmin stepping and is found by source stepping, and the model read the warning's closing
  "failed" as a failed run. A stepping method's warning is no longer a failure, since an
  operating point that no method finds ends in an error line.

The planted comparator slip was not caught in the first clean-clone run.
  A 24 um input device against 32 um moved the model's fitted comparator offset only from
  -1.42 to +1.26 mV at the 0.4 V threshold of the comparison, inside the row's -3 to +3 mV,
  so the fault run failed CI. The trip point is far from linear in the width. The slip is
  now a 20 um device, which moves the trip point to +17.0 mV; a 16 um one reaches 46.5 mV, next
  to the edge of the bisection's +/-50 mV.

The model missed the charge that only an uncleared cycle keeps.
  With the chop edge before the reset window, a reset clears what the edge and the comparator's
  plates leave on Cf in phase 1, so the zero-sum first cycles of the fit deck read 0.36 mV while
  an idle cycle added 1.23 mV at tt. The model added the first cycles' offset to every cycle and
  drifted 0.9 mV a cycle from the transistors, 1.72 % at tt. It now adds hold_charge, the idle
  cycles' charge less that offset, to a transfer onto a held sum: 0.72 % at tt, and 0.93 %
  once the top plates had their 0.25 pF to vss.
