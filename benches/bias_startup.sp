palmac start-up: the bias cell alone on a 10 us supply ramp

* gates of the OTA, the CMFB and the comparator as its load
vsupply vdd 0 pwl(0 0 10u {vdd})
xbias vbn vbcn vbp vbcp vbcm vdd 0 palmac_bias
cvbn vbn 0 0.5p
cvbcn vbcn 0 0.2p
cvbp vbp vdd 0.5p
cvbcp vbcp vdd 0.2p
cvbcm vbcm 0 0.2p

.tran 5n 16u 0 20n

.control
save v(vbn) v(vbcn) v(vbp) v(vbcp) v(vbcm)
run

* last time that a node is more than 1 % of its final value, 6 us after the
* ramp, away from it
let last = 0
foreach node vbn vbcn vbp vbcp vbcm
  let final = v($node)[length(time) - 1]
  let off = abs(v($node) - final) gt 0.01 * abs(final)
  let node_last = vecmax(off * time)
  if node_last gt last
    let last = node_last
  end
end
let start_us = (last - 10u) * 1e6
if start_us lt 0
  let start_us = 0
end
echo "start_us = $&start_us"
.endc
.end
