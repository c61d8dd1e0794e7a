* The cells of bench thresh
* palmac_clkgen
.subckt palmac_clkgen clk
.ends
* palmac_comp
.subckt palmac_comp outp
.ends
