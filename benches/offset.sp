* bectap offset: buffer and bias bank in unity gain at mid range, one offset a sample

.include ../spice/bectap.spice

* Supply, reference and enable
VDDA vdda 0 {vdd}
IREF vdda iref 5u
VEN en 0 {vdd}
VENB enb 0 0

* Input at mid range through the source resistance
VIN node 0 0.7
RIN node bus 10k

* Buffer and bank, wired as in the top level, the trim at code 0
XBIAS iref vbp en enb vdda 0 bectap_bias
XBUF bus padi padi vbp en enb 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0
+ bectap_buffer

* Tester's 1 Mohm, the only DC load on PADI
RLOAD padi 0 1meg

.control
save v(vdda) v(padi) v(bus) v(vbp) i(VDDA)
op

* A collapsed bias or a railed output is no offset
let vbp_drop = v(vdda) - v(vbp)
let idd_ua = -i(VDDA) * 1e6
let biased = (vbp_drop ge 0.5) * (idd_ua ge 20) * (abs(v(padi) - v(bus)) le 0.1)
if biased > 0
  let offset_mv = (v(padi) - v(bus)) * 1000
  echo "offset_mv = $&offset_mv"
else
  echo "offset: buffer not biased"
  echo "offset_mv = nan"
end
.endc
.end
