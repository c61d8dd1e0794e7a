palmac_ota loop gain in integrate, hold and reset

.param lbig=1t cbig=1

.include benches/rig.spice

* Source stepping with KLU and a 1 Tohm shunt on every node finds the
* operating point before the ac run, which with the extracted array otherwise
* fell into a transient operating point that ran for half an hour. Gmin
* stepping stalls for minutes on nine rigs at once. With the 480/0.67 top
* sources the default steps lost the point at ff_hot, so they are 1000.
.option gminsteps=0 rshunt=1e12 klu itl6=1000

vsup vdd 0 {vdd}
vref vref 0 {vcm}
rref vref vcm 50
vip ip 0 dc 0 ac 0.5
vin in 0 dc 0 ac -0.5
vic ic 0 dc 0 ac 1

* differential loop broken at the ota gates
xdi gip gin xip xin cmi cmi oip oin vdd vcm palmac_rig s1e=0 s2e=1 s1=0 s2=1 srs=0
lbip xip gip {lbig}
lbin xin gin {lbig}
cbip gip ip {cbig}
cbin gin in {cbig}
crip xip 0 1f
crin xin 0 1f
xdh ghp ghn xhp xhn cmh cmh ohp ohn vdd vcm palmac_rig s1e=1 s2e=0 s1=1 s2=0 srs=0
lbhp xhp ghp {lbig}
lbhn xhn ghn {lbig}
cbhp ghp ip {cbig}
cbhn ghn in {cbig}
crhp xhp 0 1f
crhn xhn 0 1f
xdr grp grn xrp xrn cmr cmr orp orn vdd vcm palmac_rig s1e=1 s2e=0 s1=1 s2=0 srs=1
lbrp xrp grp {lbig}
lbrn xrn grn {lbig}
cbrp grp ip {cbig}
cbrn grn in {cbig}
crrp xrp 0 1f
crrn xrn 0 1f

* common-mode loop broken at the ota cmfb gate
xci kip kin kip kin cgi cci qip qin vdd vcm palmac_rig s1e=0 s2e=1 s1=0 s2=1 srs=0
xch khp khn khp khn cgh cch qhp qhn vdd vcm palmac_rig s1e=1 s2e=0 s1=1 s2=0 srs=0
xcr krp krn krp krn cgr ccr qrp qrn vdd vcm palmac_rig s1e=1 s2e=0 s1=1 s2=0 srs=1
lbci cci cgi {lbig}
lbch cch cgh {lbig}
lbcr ccr cgr {lbig}
cbci cgi ic {cbig}
cbch cgh ic {cbig}
cbcr cgr ic {cbig}
crci cci 0 1f
crch cch 0 1f
crcr ccr 0 1f

* open-loop gain with the outputs held apart by a dc shift in the feedback
.subckt gainrig outp outn vdd vcm shift=0
xbias vbn vbcn vbp vbcp vbcm vdd 0 palmac_bias
xota xp xn outp outn cmfb vdd 0 vbn vbcn vbp vbcp vdd 0 palmac_ota
vsp outp fp {shift}
vsn fn outn {shift}
lfp fp xp 1g
lfn fn xn 1g
cap xp ap 1
can xn an 1
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac -0.5
rcp outp ocm 10g
rcn outn ocm 10g
ecm cmfb vbcm ocm vcm 1
clp outp 0 1p
cln outn 0 1p
.ends
xg0 g0p g0n vdd vcm gainrig shift=0
xg2 g2p g2n vdd vcm gainrig shift=0.2
xg4 g4p g4n vdd vcm gainrig shift=0.4
xg5 g5p g5n vdd vcm gainrig shift=0.52

.control
set num_threads=1
save none
save g0p g0n g2p g2n g4p g4n xg0.xp xip xin gip gin xhp xhn ghp ghn xrp xrn grp grn cci cgi cch cgh ccr cgr xg0.xn xg2.xp xg2.xn xg4.xp xg4.xn xg5.xp xg5.xn g5p g5n
* the break hides the ota gate from the network, so a capacitor of the
* operating-point gate capacitance stands in for it on the network side
op

* Vds - Vdsat of every stack device with the outputs at the swing ends,
* 0.8 +/- 0.52 V a side: side p at the top end, side n at the bottom end
let headroom_top_high_mv = (abs(@m.xg5.xota.xm4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg5.xota.xm4.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "headroom_top_high_mv = $&headroom_top_high_mv"
let headroom_top_low_mv = (abs(@m.xg5.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg5.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "headroom_top_low_mv = $&headroom_top_low_mv"
let headroom_pcascode_high_mv = (abs(@m.xg5.xota.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg5.xota.xm6.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "headroom_pcascode_high_mv = $&headroom_pcascode_high_mv"
let headroom_pcascode_low_mv = (abs(@m.xg5.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xg5.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "headroom_pcascode_low_mv = $&headroom_pcascode_low_mv"
let headroom_ncascode_high_mv = (abs(@m.xg5.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_ncascode_high_mv = $&headroom_ncascode_high_mv"
let headroom_ncascode_low_mv = (abs(@m.xg5.xota.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm9.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_ncascode_low_mv = $&headroom_ncascode_low_mv"
let headroom_sink_high_mv = (abs(@m.xg5.xota.xm10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm10.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_sink_high_mv = $&headroom_sink_high_mv"
let headroom_sink_low_mv = (abs(@m.xg5.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_sink_low_mv = $&headroom_sink_low_mv"
let headroom_steered_high_mv = (abs(@m.xg5.xota.xm12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm12.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_steered_high_mv = $&headroom_steered_high_mv"
let headroom_steered_low_mv = (abs(@m.xg5.xota.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm13.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_steered_low_mv = $&headroom_steered_low_mv"
let headroom_input_high_mv = (abs(@m.xg5.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg5.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom_input_high_mv = $&headroom_input_high_mv"
let headroom_input_low_mv = (abs(@m.xg5.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg5.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
echo "headroom_input_low_mv = $&headroom_input_low_mv"
let headroom_tail_mv = (abs(@m.xg5.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg5.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "headroom_tail_mv = $&headroom_tail_mv"
* the chopper switches conduct in triode, so their drop is printed instead
let drop_switch_high_mv = abs(@m.xg5.xota.xmosp.msky130_fd_pr__pfet_01v8[vds]) * 1000
echo "drop_switch_high_mv = $&drop_switch_high_mv"
let drop_switch_low_mv = abs(@m.xg5.xota.xmosn.msky130_fd_pr__pfet_01v8[vds]) * 1000
echo "drop_switch_low_mv = $&drop_switch_low_mv"
let cgdm = @m.xdi.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgdh = @m.xdh.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgdr = @m.xdr.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
let cgci = @m.xci.xota.xm12.msky130_fd_pr__nfet_01v8[cgg] + @m.xci.xota.xm13.msky130_fd_pr__nfet_01v8[cgg]
let cgch = @m.xch.xota.xm12.msky130_fd_pr__nfet_01v8[cgg] + @m.xch.xota.xm13.msky130_fd_pr__nfet_01v8[cgg]
let cgcr = @m.xcr.xota.xm12.msky130_fd_pr__nfet_01v8[cgg] + @m.xcr.xota.xm13.msky130_fd_pr__nfet_01v8[cgg]
alter crip = $&cgdm
alter crin = $&cgdm
alter crhp = $&cgdh
alter crhn = $&cgdh
alter crrp = $&cgdr
alter crrn = $&cgdr
alter crci = $&cgci
alter crch = $&cgch
alter crcr = $&cgcr
ac dec 40 10 10g

let ti = -(v(xip)-v(xin))/(v(gip)-v(gin))
let th = -(v(xhp)-v(xhn))/(v(ghp)-v(ghn))
let tr = -(v(xrp)-v(xrn))/(v(grp)-v(grn))
let ci = -v(cci)/v(cgi)
let ch = -v(cch)/v(cgh)
let cr = -v(ccr)/v(cgr)
let ti_db = db(ti)
let th_db = db(th)
let tr_db = db(tr)
let ci_db = db(ci)
let ch_db = db(ch)
let cr_db = db(cr)
let ti_ph = 180 + 180/pi*ph(ti)
let th_ph = 180 + 180/pi*ph(th)
let tr_ph = 180 + 180/pi*ph(tr)
let ci_ph = 180 + 180/pi*ph(ci)
let ch_ph = 180 + 180/pi*ph(ch)
let cr_ph = 180 + 180/pi*ph(cr)
meas ac fi when ti_db=0 from=1e4
meas ac pmi find ti_ph when ti_db=0 from=1e4
meas ac fh when th_db=0 from=1e4
meas ac pmh find th_ph when th_db=0 from=1e4
meas ac fr when tr_db=0 from=1e4
meas ac pmr find tr_ph when tr_db=0 from=1e4
meas ac fci when ci_db=0 from=1e4
meas ac pmci find ci_ph when ci_db=0 from=1e4
meas ac fch when ch_db=0 from=1e4
meas ac pmch find ch_ph when ch_db=0 from=1e4
meas ac fcr when cr_db=0 from=1e4
meas ac pmcr find cr_ph when cr_db=0 from=1e4

let a0 = db((v(g0p)-v(g0n))/(v(xg0.xp)-v(xg0.xn)))
let a4 = db((v(g4p)-v(g4n))/(v(xg4.xp)-v(xg4.xn)))
let a5 = db((v(g5p)-v(g5n))/(v(xg5.xp)-v(xg5.xn)))
let a2 = db((v(g2p)-v(g2n))/(v(xg2.xp)-v(xg2.xn)))
let dc0 = a0[0]
let dc2 = a2[0]
let dc4 = a4[0]
let dc5 = a5[0]

* worst gain over 0.8 +/- 0.4 V a side; the rigs are symmetric, so the
* negative half repeats the positive one
let swing_worst = dc0
if dc2 lt swing_worst
  let swing_worst = dc2
end
if dc4 lt swing_worst
  let swing_worst = dc4
end

if pmi gt 180
  let pmi = pmi - 360
end
if pmh gt 180
  let pmh = pmh - 360
end
if pmr gt 180
  let pmr = pmr - 360
end
if pmci gt 180
  let pmci = pmci - 360
end
if pmch gt 180
  let pmch = pmch - 360
end
if pmcr gt 180
  let pmcr = pmcr - 360
end
let pmu = pmh
if pmr lt pmh
  let pmu = pmr
end
let pmc = pmci
if pmch lt pmc
  let pmc = pmch
end
if pmcr lt pmc
  let pmc = pmcr
end
let fi_mhz = fi/1e6
let fh_mhz = fh/1e6
let fr_mhz = fr/1e6
echo "pm_dm_deg = $&pmi"
echo "pm_unity_deg = $&pmu"
echo "pm_cm_deg = $&pmc"
echo "pm_hold_deg = $&pmh"
echo "pm_reset_deg = $&pmr"
echo "pm_cm_integrate_deg = $&pmci"
echo "pm_cm_hold_deg = $&pmch"
echo "pm_cm_reset_deg = $&pmcr"
echo "f_dm_mhz = $&fi_mhz"
echo "f_hold_mhz = $&fh_mhz"
echo "f_reset_mhz = $&fr_mhz"
echo "dc_gain_db = $&dc0"
echo "dc_gain_swing_db = $&swing_worst"
echo "dc_gain_edge_db = $&dc5"
.endc
.end
