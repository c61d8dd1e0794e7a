palmac_ota input-referred offset, each output tied back to the gate that inverts it

vsupply vdd 0 {vdd}
vchop chop 0 {vdd}
vchopb chopb 0 0
vref vcm 0 {vcm}
xbias vbn vbcn vbp vbcp vbcm vdd 0 palmac_bias
xota outp outn outp outn cmfb chop chopb vbn vbcn vbp vbcp vdd 0 palmac_ota

* the switched-capacitor cmfb settles to the same dc point as this setter
rcp outp ocm 10g
rcn outn ocm 10g
ecm cmfb vbcm ocm vcm 1

.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn)) * 1000
let cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
echo "offset_mv = $&offset_mv"
echo "cm_mv = $&cm_mv"
set first = "$&offset_mv"
let high = v(vdd)

* the other chop state; its operating point opens a plot of its own, so the
* first result travels in a variable
alter vchop dc = 0
alter vchopb dc = $&high
op
let flipped_mv = (v(outp) - v(outn)) * 1000
let chopped_mv = ($first + flipped_mv) / 2
echo "offset_flipped_mv = $&flipped_mv"
echo "offset_chopped_mv = $&chopped_mv"
.endc
.end
