* bectap ds_kelvin: Kelvin read of the LDO rail on PADS against the forced path's drop

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* The LDO rail behind 10 kohm, and the other nodes mid range
VN3 node3 0 {vccd}
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Bypass of IN3 on bus A, and bus B's path to IN3
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 {vccd}
VBYP bypass 0 {vccd}
VBUF buf_en 0 0
VSELB0 selb0 0 0
VSELB1 selb1 0 0
VSELB2 selb2 0 0
VSELB3 selb3 0 {vccd}
VPATHB pathb 0 {vccd}

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 bypass buf_en
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

* Trim code 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0

* Tester forces PAD by its offset above the rail, and reads PADS on its voltmeter
VFORCE force node3 0
RFORCE force pad 100
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg

.control
save v(in3) v(pad) v(testers) v(node3) i(VFORCE) v(xdut.son3) v(xdut.on3) v(xdut.bypon) v(vdda)
* The force runs from 0.3 V below the rail to 0.3 V above it, up to 30 uA either way.
dc vforce -0.3 0.3 0.01
let drop_mv = (v(pad) - v(in3)) * 1e3
let error_uv = (v(testers) - v(in3)) * 1e6
let force_ua = -i(VFORCE) * 1e6
let made = (vecmin(v(xdut.son3)) gt 0.9 * v(vdda)[0]) * (vecmin(v(xdut.on3)) gt 0.9 * v(vdda)[0])
let made = made * (vecmin(v(xdut.bypon)) gt 0.9 * v(vdda)[0])
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ds_kelvin.dat force_ua drop_mv error_uv
if made eq 0
  echo "ds_kelvin: IN3 is not bypassed with bus B on it"
  echo "kelvin_worst_uv = nan"
else
  let worst = vecmax(abs(error_uv))
  let drop_top = vecmax(abs(drop_mv))
  echo "ds_kelvin: the forced path drops up to $&drop_top mV"
  echo "kelvin_worst_uv = $&worst"
end
.endc
.end
