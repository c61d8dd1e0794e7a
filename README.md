palmac
======

palmac is a charge-domain neuron column for SKY130. Every 100 ns cycle it samples eight signed
differential inputs onto two-bit weighted MIM capacitors, moves that charge onto the feedback
capacitors of a fully differential integrator, and compares the accumulated sum with a
differential threshold. A firing resets the integrator. It runs at 10 MHz from 1.6 to 1.95 V
and from -40 to 85 C.

The summing nodes are released by an early phase while they sit at vcm, and the bottom-plate
switches open later, so the charge that the switches inject is constant and common mode
rather than dependent on the signal (bottom-plate sampling, as in *Dynamic Analog Circuits*,
section 25.2.1, A Fully-Differential Sample-and-Hold).

The integrator is chopped. The OTA's input pair and top sources change sides every cycle, in the
gap after phase 1 ends and before the summing nodes join the top plates, so the offset that
each transfer carries alternates in sign and cancels over a pair of cycles. chop is held low
while rst_n is low, so every run starts from the same state. Each transfer switch is a
complementary pair, because the summing nodes follow the inputs' common mode and an nfet alone
loses its drive at 1.6 V and -40 C.

```
 inp[7:0] inn[7:0]  vcm                             thp thn
     |        |      |                               |   |
 +---v--------v------v-------------+  x_p  +-------+ |   |  +-------------+
 | palmac_array                    |------>|       |-outp-->|             | dec
 | 48 sampling units, 14 feedback  |  x_n  | ota   |------->| palmac_comp |---+
 | units, bottom-plate gates,      |------>|       |-outn-->| StrongARM   |   |
 | summing and reset switches      |<-outp-|       |        +------^------+   |
 +---^---------------^-------------+<-outn-+--^-^--+               | strobe   |
     | gate pairs    | phi1e phi2e(b) rst     | | cmfb             |          |
 +---+-------+  +----+-------------+  +-------+-+--+--------+      |          |
 | wdrv x8   |<-| palmac_clkgen    |  | palmac_bias | cmfb  |      |          |
 | w0 w1 sgn |  | phases, strobe,  |  | constant-gm | (SC)  |      |          |
 +-----------+  | seqclk, rstwin   |--+-------------+-------+------+          |
      clk ----->|                  |                                          |
                +---^--------------+      +----------------------+            |
                    | cmp_en rst_int      | palmac_seq (d_cosim) |<-----------+
                    +---------------------|                      |--> fire, count
                                          +----------------------+
```

The ideal output of one cycle is

    Vout = outp - outn = (1/7) * sum(w_i * v_i),   w_i in -3..3,   v_i = inp_i - inn_i

so full weight on all eight inputs at 0.3 V gives 1.029 V. Errors are given in percent of 1 V.

Results
-------

The capacitor array is drawn in Magic (layout/palmac_array.tcl) and every column bench simulates
its C-only extraction. The other blocks are schematics with estimated wire loads. signoff's
verdict lines say "on the schematic" for every row, since the other blocks are schematics. The
figures below come from one run of `.ci/run` on a clean clone of this version, the OTA with
480/0.67 top sources, on 26 December 2026, described under simulation time. The row at 1.6 V and
85 C is the dot bench run with tt and ff transistors at that supply and temperature
(dot_error_low_supply_hot), crossings of the specification's ranges that the four corners leave
out.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Single-cycle dot-product error (dot) | at most 2 % | 0.84 | 0.89 | 1.30 | 1.21 | met |
| Single-cycle error at 1.6 V and 85 C, tt and ff transistors (dot), % | at most 2 | 1.51 | | | 1.86 | met |
| Gain error of the straight-line fit (dot), % | | -0.67 | -0.74 | -1.04 | -0.92 | printed |
| Largest residual of the fit (dot), % | | 0.07 | 0.09 | 0.24 | 0.18 | printed |
| Zero weights after -1.03 V and after +1.03 V (dot), mV | | 0.8, 0.8 | 0.9, -0.3 | 0.5, 0.3 | 1.1, 1.2 | printed |
| INL, single-input sweep (inl) | at most 0.5 % | 0.008 | 0.011 | 0.008 | 0.016 | met |
| Settling to 0.1 % of the final value (settle) | at most 40 ns at ss_cold | | 42.5 | | | missed, pending |
| Mismatch samples within 2 % (mc, 30 samples) | at least 0.93 | | 0.93 | 0.00 | | met at ss_cold, missed at ss_hot, pending |
| Comparator offset sigma at 0.8 V (comp, 30 samples), mV | at most 4 | 1.20 | 1.20 | 1.19 | 1.22 | met |
| OTA input offset sigma, chopper held (ota_offset, 30 samples), mV | at most 1.2 | | 1.08 | | | met |
| Decisions 10 mV from a threshold, wrong (thresh) | 0 | 0 | 0 | 0 | 0 | met |
| Decision ahead of seqclk (thresh), ns | at least 0.5 (project) | 2.28 | 3.68 | 3.25 | 1.55 | met |
| Supply current (supply), mA | at most 1.1 at tt | 0.639 | | | | met |
| Wrong firings, 32 cycles (column) | 0 at tt | 0 | | | | met |
| Wrong firings, short pattern (fire) | 0 | 0 | 0 | 0 | 0 | met |
| Start-up of the column (startup), us | at most 5 | 2.12 | 3.62 | 2.62 | 1.61 | met |
| Start-up of the bias cell on a 10 us ramp (bias_startup), us | at most 5 | 0 | 0 | 0 | 0 | met |
| Phase margin integrating (stab), deg | at least 60 | 86.8 | 105.1 | 99.9 | 84.9 | met |
| Phase margin, worse of hold and reset (stab), deg | at least 45 | 53.7 | 49.3 | 50.3 | 53.9 | met |
| Hold and reset crossovers, comparator's plates joined (stab), MHz | | 210, 240 | 184, 179 | 178, 188 | 247, 290 | printed |
| Common-mode phase margin, worst mode (stab), deg | at least 45 | 96.1 | 94.1 | 95.1 | 97.5 | met |
| OTA gain at the output centre (stab), dB | | 63.1 | 61.1 | 61.7 | 63.2 | printed |
| OTA gain, worst over +/-0.4 V a side (stab), dB | at least 75 (project) | 61.2 | 59.2 | 56.1 | 60.3 | missed, pending |
| OTA gain at +/-0.52 V a side (stab), dB | at least 66 (project) | 55.8 | 53.6 | 37.8 | 48.7 | missed, pending |
| Model against transistors, 32 cycles (model), % | at most 1 | 0.59 | 0.33 | 0.63 | 0.32 | met |
| Held sum lost each cycle, fitted (model), % | 0 to 1 | 0.36 | 0.76 | 0.60 | 0.64 | met |
| Comparator offset fitted for the model (model), mV | -3 to 3 at tt | 0.006 | 0.079 | 0.104 | 0.018 | met |
| Early phase ahead of its late phase (clkgen), ns | at least 0.5 | 1.65 | 2.47 | 2.46 | 1.25 | met |
| End of phase 1 after clk falls (clkgen), ns | at most 5 | 2.18 | 3.22 | 3.20 | 1.68 | met |
| Chop edge after seqclk and before the reset window (clkgen), ns | at least 0 | 0.28 | 0.50 | 0.47 | 0.20 | met |
| Chopper switch gates after seqclk and before the reset window (clkgen), ns | at least 0 | 0.40 | 0.66 | 0.63 | 0.30 | met |
| Chop held through rst_n and between its edges (clkgen), V | at most 0.1 | 0.00002 | 0.00002 | 0.00002 | 0.00009 | met |
| Phase gaps (clkgen), ns | at least 1 | 1.84 | 2.82 | 2.70 | 1.39 | met |
| Output noise, stretch (noise), mV | at most 0.3 | 0.51 | 0.40 | 0.52 | 0.61 | missed, stretch |
| Sequencer bench failures (seq) | 0 | 0 | | | | met |
| Setup and hold slack of the routed sequencer, slow and fast (flow), ns | at least 0 | 1.857, 0.291 | | | | met |
| Routing violations of the sequencer (flow) | 0 | 0 | | | | met |
| Capacitor ratio to Cf (ratio, palmac_array, 30 samples at tt), % | at most 0.10 | 0.020 to 0.065 | | | | met |

The model rows are model figures fitted from the schematic leaves with the extracted array; the
flow rows come from the sequencer's routed layout with its extracted parasitics.

The array passes signoff's DRC and LVS (366 devices in netgen's count, 31,435 um2), and its planted
fault, one unit of input 3 wired to the plate of input 4, is caught by LVS. The column's
configuration plants three more, each a patch in tests/faults: phi1 and phi1e taken from each
other's driver chains in the clock generator (caught by early_release, -1.05 to -2.22 ns over the
four corners), a timeout that restarts the count but leaves the integrator uncleared in the
sequencer (caught by the seq bench), and the outp-side preamp input device of the comparator at
20 um against 32 um (caught by model_comp_offset through the model's fit, 24.1 mV at tt). All four
were caught in the clean-clone run.

Earlier work took the ss corners most of the way: a pfet on phi2eb beside each transfer nfet,
the OTA at twice its first current, and a strobe that ends at seqclk (dot at ss_cold from 8.71
to 2.02 %). Three changes to what loads and disturbs the integrator from outside the OTA
followed, each measured on the extracted array:

| Change | Effect |
|---|---|
| The comparator samples: its plates hold the threshold in phase 2 and join the outputs in phase 1 only, behind a static preamp | no comparator load on the outputs while they integrate, and the threshold no longer follows the output common mode (threshold_misses 6 of 12 to 0 at every corner) |
| The reset is a T-switch whose middle node sits at vcm while rst is low, with its outer gate and output track beyond the transfer pfet, and the transfer pair is 30/30 um | outp couples 31.84 fF to x_p against the feedback units' own 32.0 fF (35.07 fF before), ratio_error 0.44 to 0.52 % to 0.020 to 0.065 %, dot's gain error at tt -1.15 to -0.88 % |
| chop toggles at seqclk and the reset window opens 5 ns after it, 17 ns before phase 1 ends at ss_cold | a reset shares the chop state of the transfer after it, and a full-scale cycle no longer leaves about 0.3 % of itself in the next one at ss_cold |

On this OTA, whose output stacks fit full scale at 1.6 V and 85 C, dot reads 0.84, 0.89, 1.30
and 1.21 % at tt, ss_cold, ss_hot and ff_hot. Its least margin is at 1.6 V and 85 C with fast
transistors, 1.86 % (1.51 % with typical ones), where the output stacks have the least headroom.
A cycle with every weight at zero after each sign of full scale reads 0.9 and -0.3 mV at ss_cold
and at most 1.2 mV at every corner. The gain rows miss at the swing ends, 37.8 dB at +/-0.52 V
a side at ss_hot, where the pmos cascode at the top end sits 59 mV below saturation (Vds -
Vdsat), and settle at ss_cold, 42.5 ns, keeps a tail set by the integrating loop, whose summing
nodes carry about 1 pF each.

The mc bench runs full scale of both signs in both chop states, through and crossed
switches, each as a first cycle after a clear, and a chop pair of zero input. 28 of its 30
samples at ss_cold meet 2 % (0.87 to 2.95 %), which meets the row's share of 0.93, and none at
ss_hot (2.08 to 3.59 %), which misses it. Each of those cycles carries the chopped OTA offset
that only a pair of cycles cancels (design review D5): the first zero-input cycle after a clear
spreads with a sigma of 5.13 mV at ss_cold and 4.70 mV at ss_hot (means -0.40 and -0.18 mV),
and at ss_hot it comes on top of a nominal full-scale error of 1.0 to 1.3 % (dot). The decisions
on held outputs 20 mV either side of thresholds of 0.1, 0.4 and 0.8 V over 30 mismatch samples
are a record of `make sweep` (near), which was not run on this comparator. The rows not met yet,
and every part that is not built, are listed with their reasons in `signoff/pending`, which CI
prints.

Long records
------------

`make sweep` runs two records of drift at ss_cold on the extracted array, kept out of CI for
their length, besides the near-threshold decisions over mismatch (under Results). Both hold weights at full scale with zero input and window 0, so nothing resets the
integrator and whatever charge the column adds each cycle accumulates.

| Record | Limit | Before the chopper | Chopped, strobe to the end of phase 1 | Chopped, strobe to seqclk |
|---|---|---|---|---|
| 32 cycles, weights +3, 30 samples: drift, worst | at most 25 mV | 302 mV (sigma 130 mV signed) | 281 mV (sigma 108 mV signed), 2 of 30 within | 140 mV (sigma 64 mV signed), 5 of 30 within |
| 60 cycles, weights +3 then -3, nominal: drift | at most 50 mV | 1.2 mV | 22.0 mV | 1.9 mV, met |

All three columns were run at ss_cold with the schematic leaves (`make sweep`) on the array
before its T-switch reset and with the four-input comparator. Neither record was run on the
comparator on plates or on the present OTA.
The last was run before the decks were made to end 50 ns into their idle cycle, which moves no
figure: the fixed record reads 1.911 mV after that change. Until the strobe was made to end at seqclk, the comparator's reset
kicked the held output just before the chop edge, and a held sum grew by about 2 % a cycle, so
every offset that a transfer carried was multiplied over the record. That accounts for the
nominal drift of 22.0 mV and for half of the zero record. What remains of the zero record
comes from the offsets that the chopper does not reach: with full weight on every input each
transfer carries about 4.4 times the OTA's input-referred offset, and the sinks and nmos
cascodes, which are not chopped, left 0.44 mV sigma of it on that version (ota_offset bench),
about 60 mV over 32 cycles. The rest has not been traced. The zero record misses its limit and is listed in
`signoff/pending`. Both records' rows are ordinary rows and make sweep keeps signoff's status,
so it ends with status 1 when a record is missed. With the fixed record's limit tightened to 1 mV
in a copy, `signoff sim` read 1.911 mV, printed "missed" and exited 1.

Model
-----

rtl/palmac_model.sv is a real-number model of the column around the same sequencer RTL. Each
cycle the held output becomes

    out = (1 - leak) * out + (1 + gain_error) * settled * sum(w_i * v_i) / 7 + offset
          + hold_charge +/- ota_offset                  onto a held sum
    out = (1 + gain_error) * settled * sum(w_i * v_i) / 7 + offset
          +/- first_share * ota_offset                  onto a cleared Cf

where settled = 1 - exp(-t2 / tau) is the share of the transfer that settles in phase 2 and the
sign of ota_offset follows the chop state, which toggles at seqclk. A reset shares the chop state
of the transfer after it, so a first cycle keeps first_share = (1 + Ctop/Cf) / (2 + Ctop/Cf) of
the chopped term, and it clears hold_charge, the charge that the chop edge and the comparator's
plates leave on Cf in phase 1 of a cycle that is not reset. The comparator decides against the
threshold plus comp_offset, and the model raises floor_violation when the running sum goes below
-1.03 V.

The parameters come from block runs at the same corner, never from the column run that the
model is compared with (model/fit.tcl): gain error from the straight line through six
single-cycle transfers, divided by the share that settles; offset from zero-input transfers with
the switches through, crossed and parked; tau from the tail of a full-scale step with phase 2
stretched; leak from holds of both signs; hold_charge from the idle cycles of a hold less the
offset; ota_offset from the OTA alone in both chop states; and
comp_offset from the comparator's trip point. The model bench (model/model.tcl) then runs the
model and a transistor column on one 32-cycle pattern (benches/patterns/model.pattern) and
prints the largest difference of the held outputs read before each strobe.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain_error, % | -0.68 | -0.69 | -1.01 | -1.01 |
| offset, mV | 0.166 | 0.130 | 0.302 | 0.283 |
| tau, ns | 2.89 | 5.62 | 4.72 | 2.43 |
| leak, % a cycle | 0.355 | 0.763 | 0.599 | 0.638 |
| hold_charge, mV | 0.550 | 0.174 | 0.017 | 0.505 |
| ota_offset, mV | 0 | 0 | 0 | 0 |
| comp_offset, mV | 0.006 | 0.079 | 0.104 | 0.018 |
| model against transistors, % of 1 V (limit 1) | 0.59 | 0.33 | 0.63 | 0.32 |

These are model figures fitted on the schematic leaves with the extracted array, from the model
bench at each corner in the clean-clone CI run of this version that gave the results above. The
nominal OTA offset is zero and shows only with mismatch. The largest difference, 6.3 mV at
ss_hot, comes in the run of small held sums after the -1.0 V full-scale cycle, where the model
sits 3 to 6 mV below the transistors, by turns with the chop state.

`make sweep` also runs the model's long records at each corner's fitted parameters
(`make sweep-model MODEL_RUNS=build/signoff` reads existing model runs, one folder
model-CORNER a corner, as `make model` writes them); the figures below come from the four model
folders of the clean-clone CI run of this version, linked into that layout and read by
`tclsh tb/model_records.tcl`.
The single-input linearity over every input and weight only echoes the fitted gain (-0.68 to
-1.01 %), since the model is linear by construction and its nominal ota_offset is zero (INL
0.0001 % of 1 V, the print resolution). Over 1260 random cycles in 63-cycle windows, the fitted
column fires 2 to 34 times differently from the ideal one (81, 26 and 10 ideal firings at
thresholds of 0.1, 0.4 and 0.8 V), mostly through its leak and hold_charge, and its running sum
differs from the ideal one by up to 0.8 V.

Sequencer
---------

palmac_seq goes through the stock OpenROAD flow for sky130hd (`make flow`, flow/run.tcl),
synthesised with Yosys's read_slang, and is timed on its routed design with its extracted
parasitics at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a
5 % derate. Its clock is seqclk; dec arrives 7 to 15 ns after the column's clk and the outputs
settle within 5 ns of seqclk (flow/constraint.sdc).

| Row | Limit | Figure |
|---|---|---|
| Setup slack, worse of slow and fast (flow), ns | at least 0 | 1.857 (slow) |
| Hold slack, worse of slow and fast (flow), ns | at least 0 | 0.291 (fast) |
| Detailed-routing violations (flow) | 0 | 0 |
| Failures of the sequencer's bench around the model (seq) | 0 | 0 |

The bench (tb/palmac_model_tb.sv) runs directed cases (consecutive firings, a timeout right
after a firing, rst_n during an accumulation, a sum exactly at the threshold, a running sum down
to -1.03 V and back) and 1200 random cycles with a fixed seed, checks every output against a
reference computed in the bench, and fails on any unknown output after reset. It also holds the
d_cosim wrapper with every input low from time zero and no seqclk, and fails unless its outputs
take their reset values at once.

Pins
----

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.6 to 1.95 V |
| vcm | input | 0.8 V reference for the inputs, the bottom plates and the outputs |
| clk | input | 10 MHz, 50 %, high is the sampling half |
| inp[7:0], inn[7:0] | input | differential inputs, +/-0.3 V, common mode within 50 mV of vcm |
| w0[7:0], w1[7:0], sgn[7:0] | input | weight magnitude w0 + 2 w1 and its sign |
| thp, thn | input | threshold, 0.1 to 0.8 V differential about vcm |
| outp, outn | output | integrator output |
| rst_n | input | active-low reset of the sequencer and the integrator |
| window[5:0] | input | cycles without a firing before the integrator is reset; 0 turns the timeout off |
| fire | output | high for one cycle after a decision above the threshold |
| count[5:0] | output | inputs held on the integrator |

Operation
---------

Weights and inputs may change from 5 ns after clk falls until clk rises. Phase 1 ends at most
3.1 ns after clk falls (ss_cold) and begins 3.0 ns or more after clk rises, so the window holds
at every corner (clkgen bench, row weight_hold). The dot bench changes them at both ends of the
window.

In phase 1 the comparator's sampling plates join the held outputs, and its strobe comes 9.9 ns
after phase 1 begins at tt (14.6 ns at ss_cold), once they have settled. The sequencer runs on
seqclk, 13.0 ns after phase 1 begins at tt (19.4 ns at ss_cold), and the strobe ends there. The
chop edge follows seqclk, before the reset window, so a reset and the transfer after it share a
chop state. A decision above the threshold sets fire for one cycle and clears the feedback
capacitors in the reset window of the same cycle, which opens 18.2 ns after phase 1 begins at
tt (27.5 ns at ss_cold) and closes with it. The input sampled in that cycle then integrates onto
the cleared capacitors, so no input is lost. After window cycles without a firing the
integrator is cleared in the same way. A decision is used only in a cycle whose strobe was
enabled.

rst_n acts at once. While it is low the integrator is cleared in every reset window and the
comparator is off, and the cycle whose seqclk first finds it high clears the integrator once
more, so charge left from before the reset never reaches a decision. The first input counted
after release is the one sampled in that cycle.

The running sum between resets must stay above -1.03 V. Below that the outputs clip, charge
stays behind on the sampling capacitors, and a later cycle can fire wrongly.

In phase 2 the comparator's plates sit on thp and thn with their top plates at vcm, and in phase
1 they move to the outputs, so the top plates carry the output less the threshold and the output
common mode cancels. The benches hold rst_n low for four cycles after the initial condition, the
mismatch bench for one, so that the output common mode has settled from power-up.

Running it
----------

The project needs `signoff`, the sign-off command installed on these machines, together with
ngspice 45, xschem, Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off.

    make column CORNER=tt VDD=1.8     # the 32-cycle column, each output beside its ideal sum
    make test                         # the project's own tests

`.ci/run` installs what it needs, builds everything, runs `signoff run` on every configuration
in `signoff/`, prints the pending list and runs the tests.

| Target | Action |
|---|---|
| `make` | netlists of the schematics, the decks from their patterns and the sequencer's .vvp |
| `make column CORNER=tt VDD=1.8` | the column bench, printing each output beside the ideal sum and each firing |
| `make mc CORNER=ss VDD=1.6 N=30` | the mismatch bench, printing how many samples met the 2 % limit |
| `make test` | tcltest of the measurement scripts, the deck writer and the make targets, and the sequencer's Icarus bench |
| `make draw` | the array's GDS from layout/palmac_array.tcl (part of `make`) |
| `make layout` | draws the array, runs signoff's DRC and LVS on it and extracts it |
| `make plot` | doc/palmac_array.png from the GDS, with KLayout's Python module |
| `make plots` | the datasheet's plots in doc/ from the run folders of a whole `signoff run` (RUNS), with gnuplot |
| `make sweep` | the model's long records, then 32 zero-input cycles over 30 samples and 60 fixed-weight cycles at ss_cold, printing the drift, and the decisions near each threshold over 30 samples at ss_cold and ss_hot, on the extracted array |
| `make model CORNER=ss VDD=1.6` | the model's fit from block runs and its comparison with the transistor column, printing the parameters and both outputs cycle by cycle |
| `make seq` | the self-checking Icarus bench of the sequencer around the model |
| `make flow` | the sequencer through the stock OpenROAD flow (sky130hd), printing its slacks at the slow and fast corners and its routing violations |

CORNER takes tt, ss, ff or a corner name of the configuration (tt, ss_cold, ss_hot, ff_hot); ss
is ss_cold unless TEMP=85.

Simulation time
---------------

CI must end within 120 minutes on a machine of this kind with two cores, so the whole of
`.ci/run` is held to 10,000 CPU seconds, which bash's `times` prints at its end. The clean-clone
run that gave the results above took 87 minutes on 8 cores and 18,924 CPU seconds (18,731 s user
and 193 s system), almost twice the budget, which `signoff/pending` lists. It ended SIGNOFF OPEN
on the column's configuration and SIGNOFF PASS on the array's, with all four planted faults
caught and 179 of 179 tests passed. Read as the span from each run folder's first file to its
last, with four runs at once beside the tests, the column's runs took 6,526 s for mc (60 runs),
3,004 s for model (4), 2,392 s for startup (4), 2,074 s for dot (6), 1,372 s for inl (4), 1,019 s
for fire (4) and 1,920 s for the other benches together; the planted faults took 559 s of wall
time. On the
same machine, idle, the two dot runs at tt (the corner and 1.6 V at 85 C) took 416 CPU seconds
alone against 678 s of span in the CI run, and 496 s on the version before the 480/0.67 top
sources, so the runs slow each other down by about three fifths here and the new OTA costs no
more time. Clean-clone runs of earlier versions, with nearly the same benches, took from 6,971
to 11,974 CPU seconds.

### Profile of a column run

One dot run at ss_cold on the extracted array (2.6 us of column, 4429 equations) was profiled
with ngspice's `rusage all` on the version before these changes:

| Item | Figure |
|---|---|
| Whole run | 137.4 s |
| Netlist loading, subcircuit expansion and parsing | 2.7 s |
| Device load, matrix factor, solve and truncation | 88.5, 22.4, 4.9 and 4.7 s |
| Time points | 13,406 accepted and 3,970 rejected, about 6,700 a microsecond of column |
| Newton iterations | 64,080, 3.7 a time point |

Two thirds of the run is spent evaluating devices, so the cost follows devices times
iterations, and a run's start-up is small. The figure of about 25 s that this section gave
before for expanding the kit's models was wrong. Every column run carries the sequencer as an
XSPICE device, for which ngspice lowers trtol from 7 to 1. Each suspect was taken out alone in a
copy of the same run, with five such runs sharing the machine:

| Copy | CPU s | dot error at ss_cold, % | Reading |
|---|---|---|---|
| As built | 139 | 2.020 | |
| Sequencer held by fixed sources (cmp_en after rst_n, rst_int high) | over 226 for 0.6 us, against 24 as built | not finished | the operating point took another path of gmin stepping, so this copy does not isolate d_cosim; its own cost is at most the 12 % of the run outside load, factor, solve and truncation |
| Comparator's res_high_po input filters replaced by 1 ohm, their MIMs removed | 151 | 1.528 | the filters are not where the time goes |
| Schematic array in place of the extraction | 120 | 1.488 | the extraction's capacitance costs 14 % |
| `set xtrtol=7` | 77 | 2.102, two threshold decisions changed | moves figures, not used |
| `.options bypass=1` | 116 | 2.051 | moves figures, not used |
| Step limit of 1 ns in place of 0.5 ns | 131 | 2.006 | moves figures, not used |

Runs also slow each other down: eight mismatch runs of mc at ss_cold took 880 CPU seconds with
eight running at once and 724 with four, so CI runs the column's benches on half the cores (two
where there are only two). The summing nodes float at the operating point; starting them at vcm
removes a 0.4 V step of the output common mode in the first two cycles, but leaves the time
steps unchanged and the common mode about 4 mV further from its settled value at ss_cold by the
first judged cycle, so the decks keep their initial condition.

### Cuts

No row lost a corner or a sample, and no tolerance was changed. What was cut is simulated time
in which no figure is read, and the near-threshold cycles of mc, whose decisions over mismatch
are now a record of `make sweep`.

| Change | Figures before, after (CI runs) |
|---|---|
| Every column deck ends 50 ns into its idle cycle, after the strobe and the fire flag that it reads there, not a whole cycle later | none; dot at ss_cold read the same to every printed digit |
| The column decks in CI start their first cycle 20 ns after the initial condition, not 100 ns; this removed 1 % of the time points, since the cost follows clock edges | dot 2.020, 2.573, 1.763 % to 2.018, 2.573, 1.751 % at ss_cold, ss_hot and ff_hot; settle 56.6 to 57.0 ns; model 0.278, 0.663, 2.022, 0.392 % to 0.278, 0.670, 2.028, 0.383 %; supply 0.62632 to 0.62623 mA; inl within 0.0003 % |
| mc runs the six cycles that decide its row, full scale of both signs in both chop states and the chop pair, after one reset cycle, where it ran three full-scale and six near-threshold cycles and the chop pair after four; the near-threshold decisions over mismatch are a record of `make sweep` | within 2 %: 18 and 1 of 30 (the last landing) to 18 and 2 of 30 with one reset cycle and the old cycles, then 4 and 0 of 30 at ss_cold and ss_hot; worst error 4.80 and 3.70 % to 6.14 and 3.78 %; output after the chop pair -12.4 to 7.0 and -10.4 to 9.2 mV to -14.1 to 7.1 and -10.1 to 10.7 mV |
| startup pauses every second reading and stops once every node has held its band of the latest reading for ten readings, or at 5 us after the ramp, its limit, where it ran 5.5 us past the ramp before | 1.92, 3.12, 2.42, 1.62 us to 1.915, 3.115, 2.415, 1.515 us at tt, ss_cold, ss_hot and ff_hot |
| comp reads decision time, kick and supply over one strobe, not three, and bisects at the 0.8 V threshold alone, which its row judges | offset sigma unchanged (1.95, 2.00, 2.36, 1.99 mV); supply at tt 7.47 to 7.57 uA over the samples to 7.47 to 7.54 uA; the offset at a 0 V threshold is no longer printed |

The near-threshold cycles gave the worst error of several samples of the old mismatch deck
(4.64 % at 0.78 V in one sample at ss_cold), because its full-scale vectors left +1.03 V out of
one chop state and -1.03 V out of the other. Given a sign and a chop state, the error of a
linear column is largest at full scale or at zero input, so the six cycles of the new deck
decide the row, and they find errors that the old deck missed. The model's fits already share
one column run (transfers, holds of both signs and the stretched step), and
its comparison is the 32-cycle pattern of the specification, so the model bench was cut only
at its start and end.

### CPU time of each bench

| Bench | Runs | Seconds, all runs | Longest run, s | Version before the 480/0.67 top sources, s |
|---|---|---|---|---|
| mc | 60 | 6526 | 132 | 3287 |
| model | 4 | 3004 | 782 | 1461 |
| startup | 4 | 2392 | 722 | 1510 |
| dot | 6 | 2074 | 390 | 820 (4 runs) |
| inl | 4 | 1372 | 363 | 732 |
| fire | 4 | 1019 | 268 | 432 |
| comp | 120 | 542 | 6 | 651 |
| column | 1 | 512 | 512 | 233 |
| stab | 4 | 245 | 65 | 58 |
| supply | 1 | 149 | 149 | 79 |
| settle | 1 | 126 | 126 | 52 |
| clkgen | 4 | 113 | 30 | 128 |
| flow | 1 | 93 | 93 | 109 |
| thresh | 4 | 93 | 24 | 104 |
| noise | 4 | 26 | 13 | 25 |
| ota_offset | 30 | 20 | 1 | 22 |
| bias_startup | 4 | 1 | 1 | 2 |
| seq | 1 | 0 | 0 | 0 |
| the array's configuration (DRC, LVS, extraction, ratio at three corners, its fault) | | 139 | | 156 |
| planted faults of the column's configuration | 3 | 559 | | 361 |

Times are each run's seconds from its first to its last file in its run folder, all corners and
samples together, with four runs of the column's configuration and the array's configuration
running at once. The planted faults rerun the clock generator at four corners, the sequencer's
bench and one model run at tt. The last column gives the clean-clone run of the version with
the comparator on plates and the OTA before its 480/0.67 top sources (10,337 CPU seconds in
all), whose runs took about half as long as this run's. Two dot runs of that version took 496 s
alone on the machine of this run against 416 s for this version, so the difference lies in the
machine and its load, not in the circuit.

Files
-----

| Folder | Contents |
|---|---|
| cells | leaf schematics and their symbols |
| netlist | the column netlist |
| rtl, tb | the sequencer, its d_cosim wrapper, the real-number model and the Icarus benches |
| model | the model's fit from block runs and its comparison with the transistors (Tcl) |
| flow | the sequencer's OpenROAD configuration, constraints and driver |
| benches | ngspice decks; those of the column are typed out from benches/patterns |
| tools | deck writer, post-processors, the flow's reader and the datasheet's plots (Tcl), and the layout plot |
| layout | Magic script that draws palmac_array |
| signoff | configuration, locked limits and the pending list |
| tests | tcltest cases |
| doc | datasheet, its plots, design review and failure notes |

Every leaf is drawn in xschem, and its symbol is made by xschem's make_symbol (`make symbols`),
whose pin order sets the order of the netlisted subcircuit. The column netlist is written by
hand. The column decks are typed out by tools/bench.tcl from the patterns in benches/patterns,
and each says so.
