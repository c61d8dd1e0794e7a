* palmac column

.subckt palmac_column vdd vss vcm clk
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7
+ w0_0 w0_1 w0_2 w0_3 w0_4 w0_5 w0_6 w0_7
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w1_6 w1_7
+ sgn0 sgn1 sgn2 sgn3 sgn4 sgn5 sgn6 sgn7
+ thp thn outp outn
+ rst_n window0 window1 window2 window3 window4 window5
+ fire count0 count1 count2 count3 count4 count5

* bias and integrator
xbias vbn vbcn vbp vbcp vbcm vdd vss palmac_bias
xota x_p x_n outp outn cmfb chop chopb vbn vbcn vbp vbcp vdd vss palmac_ota
xcmfb outp outn vcm vbcm cmfb phi1 phi1b phi2 phi2b vdd vss palmac_cmfb

* capacitor array
xarray vcm x_p x_n outp outn phi1e phi2e rst rstb
+ inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7
+ inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 phi2eb
+ thru0_0 thru0_1 thru0_2 thru0_3 thru0_4 thru0_5 thru0_6 thru0_7
+ thru0b_0 thru0b_1 thru0b_2 thru0b_3 thru0b_4 thru0b_5 thru0b_6 thru0b_7
+ cross0_0 cross0_1 cross0_2 cross0_3 cross0_4 cross0_5 cross0_6 cross0_7
+ cross0b_0 cross0b_1 cross0b_2 cross0b_3 cross0b_4 cross0b_5 cross0b_6 cross0b_7
+ park0_0 park0_1 park0_2 park0_3 park0_4 park0_5 park0_6 park0_7
+ park0b_0 park0b_1 park0b_2 park0b_3 park0b_4 park0b_5 park0b_6 park0b_7
+ thru1_0 thru1_1 thru1_2 thru1_3 thru1_4 thru1_5 thru1_6 thru1_7
+ thru1b_0 thru1b_1 thru1b_2 thru1b_3 thru1b_4 thru1b_5 thru1b_6 thru1b_7
+ cross1_0 cross1_1 cross1_2 cross1_3 cross1_4 cross1_5 cross1_6 cross1_7
+ cross1b_0 cross1b_1 cross1b_2 cross1b_3 cross1b_4 cross1b_5 cross1b_6 cross1b_7
+ park1_0 park1_1 park1_2 park1_3 park1_4 park1_5 park1_6 park1_7
+ park1b_0 park1b_1 park1b_2 park1b_3 park1b_4 park1b_5 park1b_6 park1b_7
+ vdd vss palmac_array

* weight drivers, in the pin order of the symbol
xdriver0 vdd phi1 thru0_0 phi1b thru0b_0 phi2 cross0_0 cross0b_0 phi2b w0_0 park0_0
+ w1_0 park0b_0 thru1_0 sgn0 thru1b_0 cross1_0 cross1b_0 park1_0 park1b_0 vss palmac_wdrv
xdriver1 vdd phi1 thru0_1 phi1b thru0b_1 phi2 cross0_1 cross0b_1 phi2b w0_1 park0_1
+ w1_1 park0b_1 thru1_1 sgn1 thru1b_1 cross1_1 cross1b_1 park1_1 park1b_1 vss palmac_wdrv
xdriver2 vdd phi1 thru0_2 phi1b thru0b_2 phi2 cross0_2 cross0b_2 phi2b w0_2 park0_2
+ w1_2 park0b_2 thru1_2 sgn2 thru1b_2 cross1_2 cross1b_2 park1_2 park1b_2 vss palmac_wdrv
xdriver3 vdd phi1 thru0_3 phi1b thru0b_3 phi2 cross0_3 cross0b_3 phi2b w0_3 park0_3
+ w1_3 park0b_3 thru1_3 sgn3 thru1b_3 cross1_3 cross1b_3 park1_3 park1b_3 vss palmac_wdrv
xdriver4 vdd phi1 thru0_4 phi1b thru0b_4 phi2 cross0_4 cross0b_4 phi2b w0_4 park0_4
+ w1_4 park0b_4 thru1_4 sgn4 thru1b_4 cross1_4 cross1b_4 park1_4 park1b_4 vss palmac_wdrv
xdriver5 vdd phi1 thru0_5 phi1b thru0b_5 phi2 cross0_5 cross0b_5 phi2b w0_5 park0_5
+ w1_5 park0b_5 thru1_5 sgn5 thru1b_5 cross1_5 cross1b_5 park1_5 park1b_5 vss palmac_wdrv
xdriver6 vdd phi1 thru0_6 phi1b thru0b_6 phi2 cross0_6 cross0b_6 phi2b w0_6 park0_6
+ w1_6 park0b_6 thru1_6 sgn6 thru1b_6 cross1_6 cross1b_6 park1_6 park1b_6 vss palmac_wdrv
xdriver7 vdd phi1 thru0_7 phi1b thru0b_7 phi2 cross0_7 cross0b_7 phi2b w0_7 park0_7
+ w1_7 park0b_7 thru1_7 sgn7 thru1b_7 cross1_7 cross1b_7 park1_7 park1b_7 vss palmac_wdrv

* phases and comparator
xclock clk cmp_en rst_int rst_n phi1e phi1 phi1b phi2e phi2 phi2b strobe seqclk rst rstb chop chopb phi2eb vdd vss
+ palmac_clkgen
xcomp outp outn thp thn vcm phi1 phi1b phi2 phi2b phi2e phi2eb strobe dec decb vdd vss palmac_comp

* sequencer through d_cosim
* thresholds sit at mid-supply of the 1.6 V corner, so they hold up to 1.95 V
aseq_in [seqclk rst_n dec window0 window1 window2 window3 window4 window5]
+ [d_seqclk d_rst_n d_dec d_window0 d_window1 d_window2 d_window3 d_window4 d_window5] seq_in
.model seq_in adc_bridge(in_low=0.7 in_high=0.9 rise_delay=100p fall_delay=100p)

aseq [d_seqclk d_rst_n d_dec d_window0 d_window1 d_window2 d_window3 d_window4 d_window5]
+ [d_cmp_en d_rst_int d_fire d_count0 d_count1 d_count2 d_count3 d_count4 d_count5] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/palmac_seq.vvp"] delay=100p

aseq_out [d_cmp_en d_rst_int d_fire d_count0 d_count1 d_count2 d_count3 d_count4 d_count5]
+ [cmp_en rst_int fire count0 count1 count2 count3 count4 count5] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p)

.ends
