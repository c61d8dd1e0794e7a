* OTA, bias, CMFB and the array held in one phase by dc gate levels
* s1e, s2e, s1, s2 and srs are 1 where phi1e, phi2e, phi1, phi2 and rst are high. In phase 1
* every capacitor samples its input at full positive weight, in phase 2 every bottom plate is at vcm.
* The loop is opened at the OTA gates (xg_p, xg_n) and at the OTA's cmfb gate (cmg). Big
* inductors and an ideal common-mode setter give the dc point of the switched-capacitor steady
* state and are open at every frequency of interest, so ac paths are the real network.
.subckt palmac_rig xg_p xg_n x_p x_n cmg cmc outp outn vdd vcm s1e=0 s2e=0 s1=0 s2=0 srs=0
vg1e g1e 0 {s1e*vdd}
vg2e g2e 0 {s2e*vdd}
vg2eb g2eb 0 {(1-s2e)*vdd}
vg1 g1 0 {s1*vdd}
vg1b g1b 0 {(1-s1)*vdd}
vg2 g2 0 {s2*vdd}
vg2b g2b 0 {(1-s2)*vdd}
vgr grs 0 {srs*vdd}
vgrb grsb 0 {(1-srs)*vdd}
vthru gthru 0 {s1*vdd}
vthrub gthrub 0 {(1-s1)*vdd}
vcross gcross 0 0
vcrossb gcrossb 0 {vdd}
vpark gpark 0 {s2*vdd}
vparkb gparkb 0 {(1-s2)*vdd}
xbias vbn vbcn vbp vbcp vbcm vdd 0 palmac_bias
* chopper held in the state that chop high selects
xota xg_p xg_n outp outn cmg vdd 0 vbn vbcn vbp vbcp vdd 0 palmac_ota
xcmfb outp outn vcm vbcm cmc g1 g1b g2 g2b vdd 0 palmac_cmfb
xarray vcm x_p x_n outp outn g1e g2e grs grsb
+ inp inp inp inp inp inp inp inp
+ inn inn inn inn inn inn inn inn g2eb
+ gthru gthru gthru gthru gthru gthru gthru gthru
+ gthrub gthrub gthrub gthrub gthrub gthrub gthrub gthrub
+ gcross gcross gcross gcross gcross gcross gcross gcross
+ gcrossb gcrossb gcrossb gcrossb gcrossb gcrossb gcrossb gcrossb
+ gpark gpark gpark gpark gpark gpark gpark gpark
+ gparkb gparkb gparkb gparkb gparkb gparkb gparkb gparkb
+ gthru gthru gthru gthru gthru gthru gthru gthru
+ gthrub gthrub gthrub gthrub gthrub gthrub gthrub gthrub
+ gcross gcross gcross gcross gcross gcross gcross gcross
+ gcrossb gcrossb gcrossb gcrossb gcrossb gcrossb gcrossb gcrossb
+ gpark gpark gpark gpark gpark gpark gpark gpark
+ gparkb gparkb gparkb gparkb gparkb gparkb gparkb gparkb
+ vdd 0 palmac_array
* comparator as the load, its plates on the outputs where s1 is 1 and on the
* thresholds at vcm where s2 is 1, strobe off
xcomp outp outn cmp cmn vcm g1 g1b g2 g2b g2e g2eb 0 dec decb vdd 0 palmac_comp
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
* inputs at vcm through the source impedance of the column benches
rinp inp vcm 1k
rinn inn vcm 1k
ldp outp x_p 1t
ldn outn x_n 1t
rcp outp ocm 10g
rcn outn ocm 10g
ecm cmset vbcm ocm vcm 1
lcm cmset cmc 1t
.ends
