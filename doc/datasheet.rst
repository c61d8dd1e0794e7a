palmac column
=============

palmac is a charge-domain neuron column for SKY130. Every 100 ns cycle it samples eight signed
differential inputs onto MIM capacitors weighted by two-bit codes, moves that charge onto the
feedback capacitors of a fully differential integrator, and compares the running sum with a
differential threshold. A decision above the threshold asserts fire and clears the integrator.
The column runs at 10 MHz from 1.6 to 1.95 V and from -40 to 85 C.

Function
--------

The output of one cycle adds to the running sum

.. math::

   V_{out} = \frac{C_u}{C_f} \sum_{i=0}^{7} w_i v_i, \qquad
   \frac{C_u}{C_f} = \frac{1}{7}, \qquad w_i \in \{-3, \dots, 3\}, \qquad v_i = \mathrm{inp}_i - \mathrm{inn}_i

where the weight magnitude is w0 + 2 w1 of the input and sgn sets its sign. Full weight on all
eight inputs at 0.3 V gives 1.029 V, and every error below is given in percent of 1 V
differential.

Inputs are sampled while clk is high (phase 1) with bottom-plate sampling, so the charge that the
switches inject is common mode and does not depend on the signal. While clk is low (phase 2) the
charge moves onto the feedback capacitors. The integrator is chopped, and its offset changes sign
from one cycle to the next. The comparator reads the output held from the previous cycle at its
strobe, early in phase 1, and a firing clears the feedback capacitors later in the same phase 1,
so the input sampled in a firing cycle is kept. The comparator's sampling plates hold the
threshold in phase 2 and join the outputs only in phase 1, so it compares the output less the
threshold whatever the output common mode, and it does not load the integrator while it
integrates. After window cycles without a firing the
integrator is cleared in the same way. rst_n acts at once and clears the integrator in every
cycle while it is low.

The sequencer (palmac_seq) is SystemVerilog. In every simulation it runs in Icarus Verilog
through d_cosim, and fire and count reach the pins through bridges with 0.2 ns edges. Its gate
netlist and layout come from the stock OpenROAD flow for sky130hd (``make flow``).

Pins
----

The pins are listed in the order of the palmac_column subcircuit, to which instances connect by
position.

.. list-table::
   :header-rows: 1
   :widths: 10 24 12 54

   * - Position
     - Pin
     - Direction
     - Function
   * - 1, 2
     - vdd, vss
     - supply
     - 1.6 to 1.95 V
   * - 3
     - vcm
     - input
     - 0.8 V reference of the inputs, the bottom plates and the outputs
   * - 4
     - clk
     - input
     - 10 MHz, 50 % duty, high is the sampling half
   * - 5 to 12
     - inp0 to inp7
     - input
     - positive side of each differential input
   * - 13 to 20
     - inn0 to inn7
     - input
     - negative side of each differential input
   * - 21 to 28
     - w0_0 to w0_7
     - input
     - weight bit of one unit, per input
   * - 29 to 36
     - w1_0 to w1_7
     - input
     - weight bit of two units, per input
   * - 37 to 44
     - sgn0 to sgn7
     - input
     - weight sign per input, high for a negative weight
   * - 45, 46
     - thp, thn
     - input
     - differential threshold about vcm
   * - 47, 48
     - outp, outn
     - output
     - integrator output, the running sum
   * - 49
     - rst_n
     - input
     - active-low reset of the sequencer and the integrator
   * - 50 to 55
     - window0 to window5
     - input
     - cycles without a firing before the integrator is cleared, 0 turns the timeout off
   * - 56
     - fire
     - output
     - high for one cycle after a decision above the threshold
   * - 57 to 62
     - count0 to count5
     - output
     - cycles integrated since the integrator was last cleared, held at 63

Operating conditions
--------------------

Weights and inputs are sampled in phase 1, which ends a few nanoseconds after clk falls. They may
change from 5 ns after clk falls until clk rises, and must be stable from clk rising until 5 ns
after clk falls. The output common mode must have settled to vcm before the first decision. From
power-up it settles within the start-up time given under electrical characteristics, and rst_n
should be held low until then.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 10 10 14

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Pins
   * - Supply
     - 1.6
     - 1.8
     - 1.95
     - V
     - vdd
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Reference
     -
     - 0.8
     -
     - V
     - vcm
   * - Clock frequency, 50 % duty
     -
     - 10
     -
     - MHz
     - clk
   * - Differential input, each input
     - -0.3
     -
     - 0.3
     - V
     - inp, inn
   * - Input common mode from vcm
     - -50
     -
     - 50
     - mV
     - inp, inn
   * - Weight and input change, after clk falls
     - 5
     -
     -
     - ns
     - w0, w1, sgn, inp, inn
   * - Weight and input change, before clk rises
     - 0
     -
     -
     - ns
     - w0, w1, sgn, inp, inn
   * - Threshold, differential about vcm
     - 0.1
     -
     - 0.8
     - V
     - thp, thn
   * - Running sum between clears
     - -1.03
     -
     -
     - V
     - outp, outn

Below a running sum of -1.03 V the outputs clip, charge stays behind on the sampling capacitors,
and a later cycle can fire wrongly. The timeout (window) recovers the column from such a state.

Test conditions
---------------

Every figure is taken at the corners below. The column's testbenches drive the inputs, weights,
thresholds and rst_n through 1 kohm, clk through 100 ohm with 0.2 ns edges, vcm through 50 ohm with 20 pF to
ground, and the supply through 0.2 ohm. fire and count carry 20 fF each, and outp and outn carry
only the comparator inside the column. Mismatch runs use fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.6
     - -40
     - high
   * - ss_hot
     - ss
     - 1.6
     - 85
     - high
   * - ff_hot
     - ff
     - 1.95
     - 85
     - low

Electrical characteristics
--------------------------

The figures come from the clean-clone run of the CI script on this version, the OTA with
480/0.67 top sources, on 26 December 2026, which the palmac overview records under Results. The
row at 1.6 V and 85 C runs the dot bench with typical and with fast transistors at that supply
and temperature, crossings of the ranges that the four corners leave out; its fast figure
stands in the ff_hot column. The capacitor array is drawn, and every
bench of the whole column simulates its capacitance-only extraction, with the other blocks as
schematics with estimated wire loads. These rows are marked "extracted array" below, and signoff's
verdict line says "on the schematic" for them because the other blocks are schematics. The block
benches simulate schematics alone. Limits marked "project" are the project's own, and the others
are the specification's, binding unless marked as a stretch. A blank cell is a corner at which
the row is not run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 8 14 14

   * - Parameter (bench)
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Taken from
     - Status
   * - Single-cycle dot-product error (dot), %
     - at most 2
     - 0.84
     - 0.89
     - 1.30
     - 1.21
     - extracted array
     - met
   * - Single-cycle error at 1.6 V and 85 C, tt and ff transistors (dot), %
     - at most 2
     - 1.51
     -
     -
     - 1.86
     - extracted array
     - met
   * - Single-cycle error at ss, stretch (dot), %
     - at most 1
     -
     - 0.89
     - 1.30
     -
     - extracted array
     - unmet at ss_hot
   * - Gain error of the straight-line fit (dot), %
     -
     - -0.67
     - -0.74
     - -1.04
     - -0.92
     - extracted array
     - printed
   * - Largest residual of the fit (dot), %
     -
     - 0.07
     - 0.09
     - 0.24
     - 0.18
     - extracted array
     - printed
   * - Zero weights after -1.03 V and after +1.03 V (dot), mV
     -
     - 0.8, 0.8
     - 0.9, -0.3
     - 0.5, 0.3
     - 1.1, 1.2
     - extracted array
     - printed
   * - INL, single-input sweep (inl), %
     - at most 0.5
     - 0.008
     - 0.011
     - 0.008
     - 0.016
     - extracted array
     - met
   * - Settling to 0.1 % of the final value (settle), ns
     - at most 40
     -
     - 42.5
     -
     -
     - extracted array
     - unmet at ss_cold
   * - Wrong firings, 32-cycle pattern (column)
     - 0
     - 0
     -
     -
     -
     - extracted array
     - met
   * - Wrong firings, short pattern (fire)
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted array
     - met
   * - Wrong decisions 10 mV from a threshold of 0.1, 0.4 or 0.8 V (thresh), of 12
     - 0 (project)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - Decision ahead of seqclk, 10 mV from a threshold (thresh), ns
     - at least 0.5 (project)
     - 2.28
     - 3.68
     - 3.25
     - 1.55
     - schematic
     - met
   * - Supply current while running (supply), mA
     - at most 1.1
     - 0.639
     -
     -
     -
     - extracted array
     - met
   * - Start-up of the column on a 0.1 us ramp (startup), us
     - at most 5
     - 2.12
     - 3.62
     - 2.62
     - 1.61
     - extracted array
     - met
   * - Start-up of the bias cell on a 10 us ramp (bias_startup), us
     - at most 5 (project)
     - 0
     - 0
     - 0
     - 0
     - schematic
     - met
   * - Phase margin integrating (stab), deg
     - at least 60
     - 86.8
     - 105.1
     - 99.9
     - 84.9
     - schematic
     - met
   * - Phase margin, worse of hold and reset (stab), deg
     - at least 45
     - 53.7
     - 49.3
     - 50.3
     - 53.9
     - schematic
     - met
   * - Hold and reset crossovers, comparator plates joined (stab), MHz
     -
     - 210, 240
     - 184, 179
     - 178, 188
     - 247, 290
     - schematic
     - printed
   * - Common-mode phase margin, worst mode (stab), deg
     - at least 45
     - 96.1
     - 94.1
     - 95.1
     - 97.5
     - schematic
     - met
   * - OTA gain at the output centre (stab), dB
     -
     - 63.1
     - 61.1
     - 61.7
     - 63.2
     - schematic
     - printed
   * - OTA gain, worst over +/-0.4 V a side (stab), dB
     - at least 75 (project)
     - 61.2
     - 59.2
     - 56.1
     - 60.3
     - schematic
     - unmet
   * - OTA gain at +/-0.52 V a side (stab), dB
     - at least 66 (project)
     - 55.8
     - 53.6
     - 37.8
     - 48.7
     - schematic
     - unmet
   * - Phase gaps, worse of the two (clkgen), ns
     - at least 1 (project)
     - 1.84
     - 2.82
     - 2.70
     - 1.39
     - schematic
     - met
   * - Chop edge after seqclk and before the reset window (clkgen), ns
     - at least 0 (project)
     - 0.28
     - 0.50
     - 0.47
     - 0.20
     - schematic
     - met
   * - Chopper switch gates after seqclk and before the reset window (clkgen), ns
     - at least 0 (project)
     - 0.40
     - 0.66
     - 0.63
     - 0.30
     - schematic
     - met
   * - Early phase ahead of its late phase, worse of the two (clkgen), ns
     - at least 0.5 (project)
     - 1.65
     - 2.47
     - 2.46
     - 1.25
     - schematic
     - met
   * - Held sum lost each cycle, fitted (model), %
     - 0 to 1 (project)
     - 0.36
     - 0.76
     - 0.60
     - 0.64
     - model against the extracted array
     - met
   * - End of phase 1 after clk falls (clkgen), ns
     - at most 5 (project)
     - 2.18
     - 3.22
     - 3.20
     - 1.68
     - schematic
     - met
   * - Chop held through rst_n and between its edges (clkgen), V
     - at most 0.1 (project)
     - 0.00002
     - 0.00002
     - 0.00002
     - 0.00009
     - schematic
     - met
   * - Output noise, sampled estimate from .noise, stretch (noise), mV rms
     - at most 0.3
     - 0.51
     - 0.40
     - 0.52
     - 0.61
     - schematic
     - unmet
   * - Model against transistors, 32-cycle pattern (model), %
     - at most 1
     - 0.59
     - 0.33
     - 0.63
     - 0.32
     - model against the extracted array
     - met
   * - Sequencer bench failures, reset test included (seq)
     - 0
     - 0
     -
     -
     -
     - Icarus, model and sequencer RTL
     - met
   * - Sequencer setup and hold slack, slow and fast (flow), ns
     - at least 0
     - 1.857, 0.291
     -
     -
     -
     - routed layout, extracted
     - met
   * - Sequencer routing violations (flow)
     - 0
     - 0
     -
     -
     -
     - routed layout
     - met

The single-cycle error meets its limit at every corner and at both crossings of 1.6 V and 85 C,
where it has its least margin (1.86 % with fast transistors), since the output stacks have the
least headroom there. The mismatch yield meets its share at ss_cold and misses at ss_hot, where
each first cycle after a clear carries the chopped OTA offset on top of the nominal full-scale
error. The OTA gain rows hold the architecture's budget of 75 dB over +/-0.4 V a side and 66 dB
at +/-0.52 V, which the landed folded cascode misses at the swing ends (37.8 dB at ss_hot), and
settling at ss_cold keeps a tail set by the integrating loop, whose summing nodes carry about
1 pF each. The noise estimate needs about twice the capacitance.

Mismatch
--------

Each mismatch row is taken over 30 samples with fixed seeds. Min and max are the extremes over the
samples. A typical value is given only where a nominal run of the same vectors exists, and none
does in the recorded run. The near record runs outside CI (``make sweep``) and was not run on the
comparator on plates.

.. list-table::
   :header-rows: 1
   :widths: 32 10 8 8 8 8 10 16

   * - Parameter (bench)
     - Corner
     - Min
     - Typical
     - Max
     - Sigma
     - Limit
     - Status
   * - Worst single-cycle error, full scale of both signs in both chop states and a chop pair (mc, extracted array), %
     - ss_cold
     - 0.87
     - not run
     - 2.95
     -
     - 2
     - 28 of 30 within, met
   * - Worst single-cycle error, full scale of both signs in both chop states and a chop pair (mc, extracted array), %
     - ss_hot
     - 2.08
     - not run
     - 3.59
     -
     - 2
     - 0 of 30 within, unmet
   * - Share of samples within 2 % (mc, extracted array)
     - ss_cold
     -
     -
     -
     -
     - at least 0.93
     - 0.93, met
   * - Share of samples within 2 % (mc, extracted array)
     - ss_hot
     -
     -
     -
     -
     - at least 0.93
     - 0.00, unmet
   * - Output after one chop pair of zero input (mc, extracted array), mV
     - ss_cold
     - -6.3
     - not run
     - 8.5
     - 3.8
     -
     - printed
   * - Output after one chop pair of zero input (mc, extracted array), mV
     - ss_hot
     - -6.5
     - not run
     - 8.6
     - 3.7
     -
     - printed
   * - Wrong decisions 20 mV either side of a threshold, all samples together (near record of make sweep, extracted array)
     - ss_cold
     -
     -
     -
     -
     - 0 (project)
     - not run on the comparator on plates
   * - Wrong decisions 20 mV either side of a threshold, all samples together (near record of make sweep, extracted array)
     - ss_hot
     -
     -
     -
     -
     - 0 (project)
     - not run on the comparator on plates
   * - Comparator offset at a 0.8 V threshold (comp, schematic), mV
     - tt
     -
     -
     -
     - 1.20
     - sigma at most 4
     - met
   * - Comparator offset at a 0.8 V threshold (comp, schematic), mV
     - ss_cold
     -
     -
     -
     - 1.20
     - sigma at most 4
     - met
   * - Comparator offset at a 0.8 V threshold (comp, schematic), mV
     - ss_hot
     -
     -
     -
     - 1.19
     - sigma at most 4
     - met
   * - Comparator offset at a 0.8 V threshold (comp, schematic), mV
     - ff_hot
     -
     -
     -
     - 1.22
     - sigma at most 4
     - met
   * - OTA input offset, chopper held in one state (ota_offset, schematic), mV
     - ss_cold
     -
     -
     -
     - 1.08
     - sigma at most 1.2 (project)
     - met
   * - OTA input offset left by the chopper (ota_offset, schematic), mV
     - ss_cold
     -
     -
     -
     - 0.34
     -
     - printed
   * - Capacitor ratio to Cf at full weight (ratio, extracted array alone), %
     - tt
     - 0.020
     - not run
     - 0.065
     -
     - at most 0.10 (project)
     - met

The reset is a T-switch whose middle node sits at vcm while it is open, so it adds nothing from
the outputs to the summing nodes, and outp couples 31.84 fF to x_p against the seven feedback
units' own 32.0 fF.

Long records
------------

Two records run outside CI at ss_cold on the extracted array, with full weight on every input,
zero input and window 0, so nothing clears the integrator and any charge that the column adds
each cycle accumulates.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Record
     - Limit, mV
     - Figure, mV
     - Status
   * - Drift over 32 cycles, worst of 30 samples (5 of 30 within)
     - at most 25
     - 140
     - not run on this version
   * - Drift over 32 cycles, sigma of the signed drift over 30 samples
     -
     - 64
     - not run on this version
   * - Drift over 60 cycles, weights +3 then -3, nominal
     - at most 50
     - 1.9
     - not run on this version

The part of the OTA's offset that the chopper does not reach (its sinks and nmos cascodes) accounts
for a share of the 32-cycle drift, and the rest has not been traced. Both figures come from
``make sweep`` on the version before the comparator on plates and the T-switch reset (schematic
leaves, extracted array).

Real-number model
-----------------

The real-number SystemVerilog model (rtl/palmac_model.sv) carries the parameters below, each
fitted from block runs at the same corner on the schematic leaves with the extracted array, by
the model bench of the CI run that gave the characteristics above. These are model figures.

.. list-table::
   :header-rows: 1
   :widths: 36 12 13 13 13 13

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Gain error
     - %
     - -0.68
     - -0.69
     - -1.01
     - -1.01
   * - Injected offset
     - mV
     - 0.166
     - 0.130
     - 0.302
     - 0.283
   * - Settling time constant
     - ns
     - 2.89
     - 5.62
     - 4.72
     - 2.43
   * - Leak of the held output, per cycle
     - %
     - 0.355
     - 0.763
     - 0.599
     - 0.638
   * - Charge of a cycle that is not reset
     - mV
     - 0.550
     - 0.174
     - 0.017
     - 0.505
   * - OTA offset, input-referred
     - mV
     - 0
     - 0
     - 0
     - 0
   * - Comparator offset
     - mV
     - 0.006
     - 0.079
     - 0.104
     - 0.018

Plots
-----

The plots are drawn by ``make plots`` (tools/plots.tcl, with gnuplot) from signoff's run folders.
By default it reads the folder of a whole run (build/signoff/palmac), and ``RUNS`` can name the
folders of single-bench runs in its place, for example
``make plots RUNS="build/signoff/inl-tt build/signoff/settle-ss_cold"`` with the other benches'
folders added. Each plot states its corner and whether the array was extracted, as read from its
run.

.. figure:: palmac_inl.png

   Held output against the ideal sum over the single-input sweep of the inl bench at tt, with the
   deviation from the end-point line below. Drawn by ``make plots`` from the run folder of the CI
   run that gave the characteristics above, extracted array with schematic blocks. The points alternate from one
   cycle to the next, at the rate at which the chopper changes state.

.. figure:: palmac_settle.png

   Full-scale steps of both signs in the settle bench at ss_cold, from phi2 rising, with the
   distance from the settled value and the 0.1 % band below. Drawn by ``make plots`` from the run
   folder of the same CI run, extracted array with schematic blocks. The next cycle's inputs
   change 5 ns after clk falls, as in a normal cycle, so nothing disturbs the settled value read
   at the end of the stretched phase 2.

.. figure:: palmac_mc.png

   Spread of the worst dot-product error over the mismatch samples of the mc bench, extracted
   array with schematic blocks. Drawn by ``make plots`` from the 30 samples a corner of the same CI
   run, which the mismatch table gives.

.. figure:: palmac_thresh.png

   Decisions of the comparator and clock generator in the thresh bench at tt, with the held output
   10 mV above and below each threshold and the output common mode 50 mV below or 20 mV above vcm.
   Drawn by ``make plots`` from the same CI run, schematics.

.. figure:: palmac_array.png

   The drawn capacitor array (palmac_array), plotted by ``make plot`` from its Magic layout.
