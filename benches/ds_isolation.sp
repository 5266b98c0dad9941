* bectap ds_isolation: an open channel's signal at the pad, disabled, in a buffered read and in bypass

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance, each one an aggressor in turn
VN0 node0 0 dc 1.2 ac 0
VN1 node1 0 dc 0.9 ac 0
VN2 node2 0 dc 0.6 ac 0
VN3 node3 0 dc {vccd} ac 0
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Controls, set by the script for each state
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VBYP byp 0 0
VBUFEN bufen 0 0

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
save v(pad) v(vdda) v(vccd) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon) v(xdut.bufon)
set failed = 0

* Disabled, every path open
op
let vccd_level = v(vccd)
set vccd_level = "$&vccd_level"
let low = 0.1 * v(vdda)
let gates = v(xdut.on0) + v(xdut.on1) + v(xdut.on2) + v(xdut.on3) + v(xdut.bypon) + v(xdut.bufon)
if gates gt low
  echo "ds_isolation: a path is made while disabled"
  set failed = 1
end
set worst_100k = -1000
set worst_1meg = -1000
foreach aggressor 0 1 2 3
  alter @vn{$aggressor}[acmag] = 1
  ac dec 20 10k 10meg
  let coupling_db = db(v(pad) / v(node{$aggressor}))
  meas ac coupling_100k find coupling_db at=100k
  meas ac coupling_1meg find coupling_db at=1meg
  echo "ds_isolation: disabled, IN$aggressor at the pad $&coupling_100k dB at 100 kHz, $&coupling_1meg dB at 1 MHz"
  if coupling_100k gt $worst_100k
    set worst_100k = "$&coupling_100k"
  end
  if coupling_1meg gt $worst_1meg
    set worst_1meg = "$&coupling_1meg"
  end
  alter @vn{$aggressor}[acmag] = 0
end
set isolation_100k = $worst_100k
set isolation_1meg = $worst_1meg

* Buffered read of IN0
alter vsel0 dc = $vccd_level
alter vbufen dc = $vccd_level
op
let high = 0.9 * v(vdda)
let low = 0.1 * v(vdda)
let made = (v(xdut.on0) gt high) * (v(xdut.bufon) gt high)
let others = v(xdut.on1) + v(xdut.on2) + v(xdut.on3) + v(xdut.bypon)
if (made eq 0) | (others gt low)
  echo "ds_isolation: no buffered read of IN0 alone"
  set failed = 1
end
set worst_100k = -1000
set worst_1meg = -1000
foreach aggressor 1 2 3
  alter @vn{$aggressor}[acmag] = 1
  ac dec 20 10k 10meg
  let coupling_db = db(v(pad) / v(node{$aggressor}))
  meas ac coupling_100k find coupling_db at=100k
  meas ac coupling_1meg find coupling_db at=1meg
  echo "ds_isolation: read of IN0, IN$aggressor at the pad $&coupling_100k dB at 100 kHz, $&coupling_1meg dB at 1 MHz"
  if coupling_100k gt $worst_100k
    set worst_100k = "$&coupling_100k"
  end
  if coupling_1meg gt $worst_1meg
    set worst_1meg = "$&coupling_1meg"
  end
  alter @vn{$aggressor}[acmag] = 0
end
set crosstalk_100k = $worst_100k
set crosstalk_1meg = $worst_1meg

* Bypass of IN3
alter vsel0 dc = 0
alter vbufen dc = 0
alter vsel3 dc = $vccd_level
alter vbyp dc = $vccd_level
op
let high = 0.9 * v(vdda)
let low = 0.1 * v(vdda)
let made = (v(xdut.on3) gt high) * (v(xdut.bypon) gt high)
let others = v(xdut.on0) + v(xdut.on1) + v(xdut.on2) + v(xdut.bufon)
if (made eq 0) | (others gt low)
  echo "ds_isolation: no bypass of IN3 alone"
  set failed = 1
end
set worst_100k = -1000
set worst_1meg = -1000
foreach aggressor 0 1 2
  alter @vn{$aggressor}[acmag] = 1
  ac dec 20 10k 10meg
  let coupling_db = db(v(pad) / v(node{$aggressor}))
  meas ac coupling_100k find coupling_db at=100k
  meas ac coupling_1meg find coupling_db at=1meg
  echo "ds_isolation: bypass of IN3, IN$aggressor at the pad $&coupling_100k dB at 100 kHz, $&coupling_1meg dB at 1 MHz"
  if coupling_100k gt $worst_100k
    set worst_100k = "$&coupling_100k"
  end
  if coupling_1meg gt $worst_1meg
    set worst_1meg = "$&coupling_1meg"
  end
  alter @vn{$aggressor}[acmag] = 0
end

if $failed eq 0
  echo "isolation_100k_db = $isolation_100k"
  echo "isolation_1meg_db = $isolation_1meg"
  echo "crosstalk_100k_db = $crosstalk_100k"
  echo "crosstalk_1meg_db = $crosstalk_1meg"
  echo "bypass_crosstalk_100k_db = $worst_100k"
  echo "bypass_crosstalk_1meg_db = $worst_1meg"
else
  echo "isolation_1meg_db = nan"
  quit 1
end
.endc
.end
