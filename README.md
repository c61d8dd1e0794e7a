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

```
 inp[7:0] inn[7:0]  vcm                             thp thn
     |        |      |                               |   |
 +---v--------v------v-------------+  x_p  +-------+ |   |  +-------------+
 | palmac_array                    |------>|       |-outp-->|             | dec
 | 48 sampling units, 14 feedback  |  x_n  | ota   |------->| palmac_comp |---+
 | units, bottom-plate gates,      |------>|       |-outn-->| StrongARM   |   |
 | summing and reset switches      |<-outp-|       |        +------^------+   |
 +---^---------------^-------------+<-outn-+--^-^--+               | strobe   |
     | gate pairs    | phi1e phi2e rst        | | cmfb             |          |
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
its C-only extraction. The other blocks are schematics with estimated wire loads. The figures
below come from `.ci/run` on a clean clone of this version. Two such runs hung in the stab bench
(doc/failures.rst) and were stopped, and their other benches ran whole with the same circuits.
The stab figures come from `signoff sim signoff/palmac.toml stab --corner CORNER` with the
mended deck at each corner, and the CI run that followed repeats every row.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| Single-cycle dot-product error (dot) | at most 2 % | 1.09 | 8.71 | 3.74 | 1.30 | missed at ss, pending |
| Gain error of the straight-line fit (dot), % | | -0.99 | -4.26 | -2.97 | -1.14 | printed |
| INL, single-input sweep (inl) | at most 0.5 % | 0.007 | 0.121 | 0.040 | 0.011 | met |
| Settling to 0.1 % of the final value (settle) | at most 40 ns at ss_cold | | 103.0 | | | missed, pending |
| Mismatch samples within 2 % (mc, 30 samples) | at least 0.93 | | 0 | 0 | | missed, pending |
| Comparator offset sigma at 0.8 V (comp, 30 samples) | at most 4 mV | met | met | met | met | met |
| Decisions 10 mV from a threshold, wrong (thresh) | 0 | 6 | 6 | 6 | 6 | missed, pending |
| Supply current (supply) | at most 1.1 mA at tt | 0.349 | | | | met |
| Wrong firings, 32 cycles (column) | 0 at tt | 0 | | | | met |
| Wrong firings, short pattern (fire) | 0 | 0 | 0 | 0 | 0 | met |
| Start-up (startup), us | at most 5 us | 1.42 | 1.92 | 1.62 | 1.12 | met |
| Phase margin integrating (stab), deg | at least 60 | 94.7 | 114.7 | 105.8 | 93.7 | met |
| Phase margin, worse of hold and reset (stab), deg | at least 45 | 70.7 | 77.4 | 74.6 | 69.4 | met |
| Common-mode phase margin, worst mode (stab), deg | at least 45 | 92.5 | 92.6 | 93.3 | 92.4 | met |
| Chop edge inside the phase gap (clkgen), ns | at least 0 | 0.32 | 0.53 | 0.46 | 0.22 | met |
| Phase gaps (clkgen), ns | at least 1 | 1.85 | 2.83 | 2.72 | 1.40 | met |
| Output noise, stretch (noise), mV | at most 0.3 | 0.47 | 0.41 | 0.52 | 0.53 | missed, stretch |
| Capacitor ratio to Cf (ratio, palmac_array, 30 samples at tt) | at most 0.10 % | 0.143 to 0.240 | | | | missed, pending |

The array passes signoff's DRC and LVS (262 devices, 26,900 um2), and its planted fault, one
unit of input 3 wired to the plate of input 4, is caught by LVS.

Reading the held output just before the strobe moved dot at tt from 1.41 % (read 15 ns after clk
rises, inside the comparator's kickback) to 0.50 % on the schematic array. The extracted array
adds about 0.6 % of gain error at tt, through the coupling of the outputs and the reset pair to
the summing nodes that the ratio row shows. At ss the first-cut OTA compresses full scale (64.6
dB at the output centre), and settling is 103 ns once it is judged against a long phase 2. The
mc bench misses 17 (ss_cold) and 8 (ss_hot) threshold decisions over its 30 samples, and the
output after one chop pair of zero input spreads from -39 to 13 mV at ss_cold, because the OTA
is not chopped yet. The rows not met yet, and every part that is not built, are listed with
their reasons in `signoff/pending`, which CI prints.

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

The sequencer runs on seqclk, 10 ns after phase 1 begins at tt. In each cycle the comparator
strobes the output held from the cycle before. A decision above the threshold sets fire for one
cycle and clears the feedback capacitors in the reset window of the same cycle, which opens
20 ns after phase 1 begins and closes with it. The input sampled in that cycle then integrates
onto the cleared capacitors, so no input is lost. After window cycles without a firing the
integrator is cleared in the same way. A decision is used only in a cycle whose strobe was
enabled.

rst_n acts at once. While it is low the integrator is cleared in every reset window and the
comparator is off, and the cycle whose seqclk first finds it high clears the integrator once
more, so charge left from before the reset never reaches a decision. The first input counted
after release is the one sampled in that cycle.

The running sum between resets must stay above -1.03 V. Below that the outputs clip, charge
stays behind on the sampling capacitors, and a later cycle can fire wrongly.

The comparator compares the sum of its two pairs' currents, so its effective threshold scales
with the ratio of the overdrives of the output and threshold pairs. The output common mode
must therefore have settled to vcm before the first decision. From power-up it settles within
the start-up time below, and the benches hold rst_n low for four cycles after the initial
condition.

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
| `make sweep` | 32 zero-input cycles over 30 samples and 60 fixed-weight cycles at ss_cold, on the extracted array, printing the drift |
| `make model` | not built yet; exits with an error |

CORNER takes tt, ss, ff or a corner name of the configuration (tt, ss_cold, ss_hot, ff_hot); ss
is ss_cold unless TEMP=85.

Simulation time
---------------

The column simulates at about 100 CPU seconds a microsecond at tt (3.8 us of circuit in 385 s in
the column bench) and up to 120 at ss_cold. The run of all benches above took 176 CPU minutes,
25 minutes on 8 cores. The CPU time of each bench, all its corners and samples together, was:

| Bench | Runs | CPU s | Longest run, s |
|---|---|---|---|
| mc | 60 | 5021 | 112 |
| startup | 4 | 1288 | 351 |
| inl | 4 | 1166 | 308 |
| comp | 120 | 824 | 10 |
| fire | 4 | 812 | 218 |
| dot | 4 | 788 | 205 |
| column | 1 | 385 | 385 |
| supply | 1 | 134 | 134 |
| stab | 4 | 107 | 32 |
| clkgen | 4 | 68 | 19 |
| settle | 1 | 65 | 65 |
| noise | 4 | 21 | 12 |

Times are wall-clock seconds of each single-threaded ngspice run, read from its run folder, with
eight runs sharing the eight cores. `.ci/run` on a clean clone took 27 minutes on 8 cores, of
which signoff's spec check took 1297 s.

Files
-----

| Folder | Contents |
|---|---|
| cells | leaf schematics and their symbols |
| netlist | the column netlist |
| rtl, tb | the sequencer, its d_cosim wrapper and its Icarus bench |
| benches | ngspice decks; those of the column are typed out from benches/patterns |
| tools | deck writer, post-processors (Tcl) and the layout plot |
| layout | Magic script that draws palmac_array |
| signoff | configuration, locked limits and the pending list |
| tests | tcltest cases |
| doc | design review and failure notes |

Every leaf is drawn in xschem, and its symbol is made by xschem's make_symbol (`make symbols`),
whose pin order sets the order of the netlisted subcircuit. The column netlist is written by
hand. The column decks are typed out by tools/bench.tcl from the patterns in benches/patterns,
and each says so.
