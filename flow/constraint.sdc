# clk is seqclk at the sequencer pin, 24.9 ns after the column's clk rises
# at ss_cold (clkgen bench); column_clk is that clk, placed 25 ns earlier
set period 100.0
create_clock -name clk -period $period [get_ports clk]
create_clock -name column_clk -period $period -waveform {75 125}
set_clock_uncertainty 0.5 [all_clocks]
set_clock_transition 0.5 [get_clocks clk]

# 5 % derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# dec follows the strobe, about 15 ns after the column's clk at ss; the
# strobe comes 3 ns after phi1, which begins 3 ns or more after clk
set_input_delay -max 15.0 -clock column_clk [get_ports dec]
set_input_delay -min 7.0 -clock column_clk [get_ports dec]

# window and rst_n change from 5 ns after clk falls until clk rises
set user_inputs [get_ports {rst_n window[*]}]
set_input_delay -max 50.0 -clock column_clk -clock_fall $user_inputs
set_input_delay -min 5.0 -clock column_clk -clock_fall $user_inputs

# every output must settle within 5 ns of seqclk, before rstwin opens; the
# column reads none of them near seqclk (the strobe comes 7 ns before it),
# so the old value need not hold past the edge
set_output_delay -max [expr {$period - 5.0}] -clock clk [all_outputs]
set_output_delay -min 5.0 -clock clk [all_outputs]

