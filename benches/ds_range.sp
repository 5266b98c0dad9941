* bectap ds_range: read error and closed-loop bandwidth of a buffered read of IN0 against its level

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance, IN0 swept and carrying the AC signal
VN0 node0 0 dc 0.8 ac 1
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
set wr_singlescale
set wr_vecnames
option numdgt=9

* IN0 from 0 V to 0.5 V below VDDA in 25 mV steps
* Each level gets its operating point and an AC sweep to the pad. ds_range.py
* reads the list and the sweeps, and gives the range and the bandwidth. Every
* analysis opens a plot of its own, so the count is carried in variables.
op
let points = floor((v(vdda) - 0.5) / 0.025) + 1
set points = "$&points"
set index = 0
echo "index level_v error_mv" > ds_range.txt
repeat $points
  let level = $index * 0.025
  set level = "$&level"
  alter vn0 dc = $level
  op
  let gate_on = v(xdut.on0)
  let buffer_on = v(xdut.bufon)
  if (gate_on < 0.9 * v(vdda)) | (buffer_on < 0.9 * v(vdda))
    echo "ds_range: no buffered read of IN0 at $level V, gate $&gate_on V, enable $&buffer_on V"
    quit 1
  end
  let error_mv = (v(tester) - v(node0)) * 1000
  echo "$index $level $&error_mv" >> ds_range.txt

  ac dec 20 1k 100meg
  let pad_re = real(v(pad))
  let pad_im = imag(v(pad))
  let node_re = real(v(node0))
  let node_im = imag(v(node0))
  wrdata ds_range_{$index}.dat pad_re pad_im node_re node_im
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
