Design review
=============

The plan of the column was reviewed before any circuit work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. A second reading of the plan
added three cases (S1 to S3). The first landed column was reviewed again by running CI on a clean
clone, the dot bench at every corner on vectors the project had not seen, and a run with the
phases and inner nodes saved (C1 to C8). The column with its array drawn and extracted was
reviewed by a clean-clone CI run, the dot bench on unseen vectors at every corner, two rows
tightened in a copy, and a hand calculation of the loop's feedback factor, loads and crossovers
(D1 to D9). Each finding is kept here with the test or run that covers it. D1, D3, D5 and D6 are
repaired, and D2 and D4, which lie inside the OTA, come in the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - rst_int stayed high into the next cycle's phase 1, so the reset cleared the sample
       integrated in the firing cycle and a firing was missed and then made wrongly.
     - High
     - The reset switches are driven by rst_int and the reset window rstwin, which opens 20 ns
       after phi1 rises and closes with phi1e. rst_int changes at seqclk, 10 ns after phi1 rises.
     - fire bench: firings in consecutive cycles, a timeout right after a firing, and every
       output after a reset against the ideal sum (row fire_corners, every corner).
   * - R2
     - Finite gain leaks (Ctop/Cf)/A of the held output every cycle, which a model with only a
       gain error misses on a long pattern.
     - Medium
     - Gain of at least 75 dB is the budget, and the model will carry a leak term fitted from a
       hold run.
     - column bench: a sum held for nine cycles, with the leak a cycle printed (leak_pct). The
       model fits its leak from holds of both signs at every corner, and row hold_leak holds it
       between 0 and 1 % a cycle (0.51 to 0.63 %). A held sum grew 1.8 to 2.7 % a cycle until
       the strobe was made to end at seqclk (doc/failures.rst).
   * - R3
     - The OTA offset is integrated every cycle, about 42 mV sigma after ten cycles.
     - High
     - Input and output choppers in the OTA, switched every cycle in the gap before phi2.
     - mc prints each sample's output after a chop pair; make sweep records 32 zero-input
       cycles over 30 samples at ss_cold (README).
   * - R4
     - At a large threshold one input pair of the StrongARM decides alone, so the offset is twice
       one pair's mismatch.
     - Medium
     - Each input device is an nfet_01v8 of W L at least 30 um2, and the offset is measured at the
       largest threshold.
     - comp bench at a 0.8 V threshold (row comp_offset), with the zero-threshold offset printed
       beside it.
   * - R5
     - Stability was checked only while integrating; hold and reset have a feedback factor near 1.
     - High
     - Non-dominant poles above 0.7 GHz, and margins in all three configurations.
     - stab bench: pm_dm_deg, pm_unity_deg (worse of hold and reset) and pm_cm_deg (worst mode).
   * - R6
     - The mismatch budget left about one chance in ten of failing mc_yield at each corner.
     - Medium
     - Input-referred offset of at most 1.2 mV sigma is the budget for the OTA.
     - ota_offset bench, 30 samples at ss_cold (row ota_offset), beside mc_yield in the
       README.
   * - R7
     - At 85 C the output stacks do not fit full scale at 1.6 V, so the gain at full scale falls.
     - High
     - Open. The swing-end gain is 37.8 dB at ss_hot (D10); gain-boosted cascodes did not keep
       their phase margin (C3).
     - stab bench at every corner: open-loop gain over the swing and Vds - Vdsat of every
       stack device at both ends.
   * - R8
     - The benches as planned needed about twice the CI time.
     - Medium
     - The 10 us ramp runs on palmac_bias alone in a deck of its own, the column gets a 0.1 us
       ramp, column runs start from initial conditions, and mc puts its vectors in one run.
     - README: CPU seconds a simulated microsecond and each bench's CPU time.
   * - R9
     - The sequencer could fire on a stale decision held by the SR latch.
     - Low
     - dec is read only in a cycle whose strobe was enabled.
     - Icarus bench of the sequencer: dec held high through reset and the first cycle after it.
   * - R10
     - The sampled noise is about 0.45 mV, not 0.3 mV.
     - Low
     - None for now. The row is a stretch and gates nothing, and meeting it needs about twice the
       capacitance. The sampling term now reads the charge across the 24 units of a side, so
       the bottom-plate switches are in it (0.37 to 0.53 mV in all).
     - noise bench, printed at every corner.
   * - S1
     - rst_n did not clear the integrator, so charge held across a reset could make a false
       firing.
     - High
     - rst_n low holds rst_int high and cmp_en low, and the first seqclk after release clears
       Cf once more. The first input counted is the one sampled in that cycle.
     - fire bench: a reset while 0.26 V is held, then 0.11 V that must not fire. Icarus bench:
       reset in the middle of an accumulation.
   * - S2
     - A running sum below about -1.03 V clips the output, and the charge left on the sampling
       capacitors makes a later false firing.
     - Medium
     - The lowest running sum between resets is an operating condition of the column (README).
       The model's flag for a violation is open with the model.
     - fire bench: a running sum of -1.029 V, then +1.029 V that must not fire, at every corner.
   * - S3
     - Weight timing was given against the internal phi1, which a user cannot see.
     - Medium
     - Weights and inputs may change from 5 ns after clk falls until clk rises. Phase 1 ends at
       most 3.1 ns after clk falls at the slowest corner.
     - dot bench: weights change 5 ns after clk falls for half of the vectors and as clk rises
       for the other half, at every corner. Row weight_hold holds the end of phase 1 within
       5 ns of the clk fall at every corner (clkgen bench).
   * - C1
     - The column benches read the held output 15 ns after clk rises, inside the comparator's
       kickback (strobe at 9.1 ns at tt, 14.1 ns at ss_cold).
     - High
     - Every held output is read 0.5 ns before the rising edge of the strobe that decides on
       it, found in the same run's waveforms.
     - dot, mc, inl, column and fire through tools/cycles.tcl; its tests read a synthetic
       waveform kicked by 60 mV after a strobe at 9 and at 14.1 ns.
   * - C2
     - settle was judged against the output at the end of its own window.
     - High
     - The step cycle's low half is stretched by 400 ns, and settling is judged from phi2
       rising against the value 1 ns before the next clk rise, on the real array, CMFB and
       comparator. Giving the OTA the speed for 40 ns is open (pending).
     - settle bench, two steps at vcm - 50 and + 50 mV; a test with a 0.5 % doublet of 100 ns
       that reads 155 ns.
   * - C3
     - The output stacks have no headroom at the swing ends at 1.6 V.
     - High
     - Open. A gain-boosted folded cascode with replica shifts met the gain at three corners
       but lost unity_phase_margin, and a two-stage OTA with Miller compensation met it but
       lost settling and the reset of a full-scale output (doc/failures.rst).
     - stab bench at every corner; the gain rows come with an OTA that meets them.
   * - C4
     - The four-input StrongARM's threshold follows the output common mode.
     - High
     - Open. Three sampled-threshold comparators broke comp_offset at ff_hot. A capacitive front
       end on a two-input StrongARM met the row at every corner with comp_offset at 1.71 to
       2.07 mV, but its output plates loaded the outputs through phase 2 (dot at ss_cold 2.02 to
       3.56 %), so it did not land (doc/failures.rst).
     - thresh bench (row threshold_misses, every corner); dot prints the decisions on outputs
       20 mV either side of 0.1, 0.4 and 0.8 V at every corner, and the near record of make
       sweep prints them over 30 mismatch samples at ss_cold and ss_hot, with bias, CMFB and
       comparator mismatched together.
   * - C5
     - Charge that does not pass through the OTA, and the OTA offset, add up every cycle.
     - High
     - The clock generator toggles chop in the gap before phi2 and the OTA chops its input
       pair and top sources. The drawn array keeps gate lines 18 um from the summing nodes and
       mirrors each gate cell's devices. The pairs are not routed side by side (pending).
     - clkgen rows chop_in_gap, chop_gate_in_gap and chop_held; mc prints each sample's output
       after a chop pair; make sweep records the drift.
   * - C6
     - The summing nodes' common mode follows the input common mode and starves the phi2e
       switches at ss_cold.
     - Medium
     - A 20/0.35 um pfet_01v8_lvt on phi2eb beside each transfer nfet holds the switch at
       1.1 kohm or less up to 0.9 V. settle at ss_cold is 57.6 ns with the faster OTA and
       still misses (pending).
     - dot (every corner) and settle (ss_cold) run full weights at vcm - 50 and + 50 mV.
   * - C7
     - The leaf schematics were typed out by generators and could not be read as circuits.
     - Medium
     - Every leaf is drawn in xschem, with vector instances and symbols from make_symbol, and
       the generators are deleted.
     - netgen matched each redrawn leaf to its netlist from before; CI regenerates the
       symbols and decks and fails on a difference.
   * - C8
     - The single-cycle error was not split into its causes.
     - Medium
     - The dot and mc benches print gain error, offset and the largest residual of a
       straight-line fit. The model takes its gain error from six single-cycle transfers and its
       offset from zero-input transfers in every switch state, at each corner.
     - tools/cycles.tcl test with a gain of 0.98 and 5 mV of offset; the model bench at every
       corner (row model_error) and the fit's tests in tests/model.test.
   * - D1
     - The extracted array couples outp to x_p by 35.07 fF, 3.07 fF more than the feedback
       units' own fringe, through the reset pair and its wiring: -0.41 % of gain at every corner.
     - High
     - The reset is a T-switch, two series gates of a 36 um nfet_01v8_lvt and a 24 um pfet_01v8
       with their middle node tied to vcm by a 2 um nfet on rstb while rst is low, and its outer
       gate and the output track sit beyond the transfer pfet. The extraction couples outp to
       x_p by 31.84 fF, against 32.0 fF of the seven feedback units' own fringe.
     - ratio bench on the new extraction (row ratio_error, 30 samples at tt): 0.020 to 0.065 %,
       against 0.44 to 0.52 % before. dot's gain error at tt: -1.15 % before, -0.88 % after.
   * - D2
     - Each summing node carries about 1 pF (input pair and chopper pfets whose wells are tied
       to x), so beta is 0.166 and 1/(A beta) is 0.71 % at the centre gain.
     - High
     - Not repaired yet. At most 0.4 pF on each summing node besides the top plates comes in
       the next piece of work.
     - The stab bench is to print beta from an AC injection at x, integrating and in hold; it
       does not yet.
   * - D3
     - The comparator's input filters load the outputs through phase 2, and the transfer pair
       works into 2.7 pF of top plates inside a 45.6 MHz loop, so settling takes 56.6 ns.
     - High
     - The comparator samples: 1 pF plates sit on thp and thn in phase 2 with their top plates at
       vcm, move to the outputs in phase 1, and drive a static preamp and a two-input StrongARM,
       so nothing of it loads the outputs in phase 2 and the output common mode cancels (C4). The
       strobe comes 9.9 ns after phi1 at tt, once the plates have settled, and seqclk 13.0 ns. The
       transfer pair is 30/30 um. The plates load each output by about 0.3 pF in phase 1, not
       the 1 pF of the plan, so the hold and reset crossovers fall less than twofold.
     - settle bench at ss_cold on the extracted array (row settle): 57.0 ns before, 45.0 ns
       after, still pending. thresh bench (rows threshold_misses and strobe_decided) and comp
       bench (row comp_offset) at every corner. The stab bench's hold and reset loops include the
       plates and print their crossovers (f_hold_mhz, f_reset_mhz) and phase margins.
   * - D4
     - The boosted OTA's boosters crossed at about 30 MHz, inside every loop, and lost
       unity_phase_margin; the landed OTA keeps 29.5 dB at the swing ends at ss_hot.
     - High
     - Not repaired yet. Boosters crossing between the closed-loop bandwidths and the
       non-dominant poles, with rebalanced stacks, come in the next piece of work.
     - stab bench, rows dc_gain_swing_db and dc_gain_edge_db at every corner (pending),
       unity_phase_margin; ota_offset at ss_cold.
   * - D5
     - The reset closes in the other chop state than the transfer after it, so a first cycle
       carries about 7.4 times the chopped offset instead of 4.6 times.
     - Medium
     - chop toggles at seqclk, clocked by seqclk and its own complement, before the reset window.
       The clkgen rows chop_in_gap, chop_gate_in_gap and chop_held time the new edge, and the
       model's chop toggles at its seqclk with first_share of the chopped term in a first cycle.
     - mc bench at ss_cold, 30 samples: the first zero-input cycle after a clear read a mean of
       -4.97 mV and a sigma of 6.68 mV before, and -0.11 mV and 5.10 mV in the clean-clone run
       of this version (per-cycle lines of each run's post.log). clkgen rows at every corner,
       the model's tests in tests/model.test, row mc_yield.
   * - D6
     - At ss_cold a cycle with every weight at zero reads -3.9 mV after a +1.017 V cycle.
     - Medium
     - The reset window opened 30.4 ns after phi1 at ss_cold, so rst was high for 11 ns before
       phi1e fell, and a reset from full scale was still ringing when it opened. The T-switch's
       36/24 um gates clear faster, the window now opens 5 ns after seqclk (27.5 ns after phi1
       at ss_cold, 17 ns of reset), and the reset drivers are sized for the T-switch's gates.
     - dot pattern: a cycle with every weight at zero after each sign of full scale, at every
       corner. At ss_cold it read +3.0 mV after -1.015 V and -3.8 mV after +1.011 V on the
       earlier column, and reads +0.7 and 0.0 mV in the clean-clone run of this version. Every
       corner reads under 1.3 mV, with the same sign after both signs of full scale.
   * - D7
     - The pending list held a 'tool:' row saying that signoff sim exits 0 on a missed row with
       samples, which is not so; the records' rows were stretch rows, which gate nothing.
     - Low
     - The rows zero_drift and fixed_drift of the records are ordinary rows, make sweep ends with
       signoff's status, and the 'tool:' row is gone.
     - The fixed record run with its limit tightened to 1 mV in a copy: signoff sim read
       1.911 mV, printed "missed" and exited 1, which is the status that make sweep keeps.
   * - D8
     - The OTA's gain over the swing was printed by the stab bench but judged by no row.
     - Medium
     - Project rows dc_gain_swing_db (at least 75 dB over 0.8 +/- 0.4 V a side) and
       dc_gain_edge_db (at least 66 dB at 0.8 +/- 0.52 V) at every corner, pending with their
       figures.
     - signoff run of the column's configuration, which shows both rows at every corner.
   * - D9
     - CI took about 18,000 CPU seconds, so it would need about 150 minutes on two cores against
       CI's 120.
     - High
     - One column run was profiled, and the cost was cut where it is spent, with no corner,
       sample or row taken out and no tolerance changed. The mismatch deck runs the six cycles
       that decide its row (full scale of both signs in both chop states and the chop pair)
       after one reset cycle, start-up stops once settled or at its limit, the decks end 50 ns
       into their idle cycle, and CI runs the column's benches on half the cores. The
       near-threshold decisions over mismatch moved to make sweep.
     - .ci/run prints its CPU time with bash's times at its end. Its clean-clone run spent
       6,971 CPU seconds (31.6 minutes on 8 cores), against about 18,000 before. The run of the
       version with 480/0.67 top sources spent 18,924 CPU seconds (87 minutes on 8 cores), over
       the budget, and is listed in signoff/pending; the README's CPU figures come from that run.
   * - D10
     - At 1.6 V, 85 C dot read 2.78 % (tt) and 3.61 % (ff).
     - High
     - Top sources 480/0.67, sinks and nmos cascodes at half density, 72/0.15 output chopper.
     - Row dot_error_low_supply_hot, tt and ff_hot at 1.6 V, 85 C.
   * - D11
     - With rst_n low from time zero, the wrapper's outputs stayed unknown until seqclk.
     - Low
     - Its rst_n starts high and follows its bit from time zero.
     - seq bench: the wrapper, every input low from time zero, no clock.
