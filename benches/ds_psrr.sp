* bectap ds_psrr: VDDA ripple at the pad in a buffered read of IN0

.include ../spice/bectap.spice

* Supplies and reference, the ripple on VDDA
VDDA vdda 0 dc {vdd} ac 1
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance, IN0 at the bandgap
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
VN3 node3 0 {vccd}
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Buffered read of IN0, controls held
VSEL0 sel0 0 {vccd}
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VBYP byp 0 0
VBUFEN bufen 0 {vccd}

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 byp bufen
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

* Bus B open
VSELB0 selb0 0 0
VSELB1 selb1 0 0
VSELB2 selb2 0 0
VSELB3 selb3 0 0
VPATHB pathb 0 0

* Trim code 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0

* Tester
RPAD pad tester 100
CPAD tester 0 20p

* Tester's voltmeter on PADS: 100 ohm, 20 pF and 100 Mohm
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg
RTESTER tester 0 1meg

.control
save v(pad) v(tester) v(node0) v(vdda) v(xdut.on0) v(xdut.bufon)
op

* A read error of more than 20 mV means the buffer is not in its loop
let read_mv = (v(tester) - v(node0)) * 1000
let gate_on = v(xdut.on0)
let buffer_on = v(xdut.bufon)
echo "read_mv = $&read_mv"
if (abs(read_mv) > 20) | (gate_on < 0.9 * v(vdda)) | (buffer_on < 0.9 * v(vdda))
  echo "ds_psrr: no buffered read of IN0, gate $&gate_on V, enable $&buffer_on V"
  echo "psrr_dc_db = nan"
  quit 1
end

ac dec 20 0.1 10meg
let gain_db = db(v(pad) / v(vdda))

* Rejection at the datasheet's frequencies, the lowest point taken as DC
let psrr_dc_db = -gain_db[0]
meas ac gain_10k_db find gain_db at=10k
meas ac gain_100k_db find gain_db at=100k
meas ac gain_1meg_db find gain_db at=1meg
let psrr_10k_db = -gain_10k_db
let psrr_100k_db = -gain_100k_db
let psrr_1meg_db = -gain_1meg_db
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"

* Least rejection anywhere in the sweep, up to 10 MHz
let psrr_min_db = -vecmax(gain_db)
echo "psrr_min_db = $&psrr_min_db"

* Curve for the datasheet's plot
let pad_re = real(v(pad))
let pad_im = imag(v(pad))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ds_psrr.dat pad_re pad_im
.endc
.end
