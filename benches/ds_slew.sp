* bectap ds_slew: pad slew of a buffered read of IN0 across the input range, both directions

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance
* IN0 steps from 0.2 to 1.4 V and back, the ends of the input range, with 10 ns
* edges that the 10 kohm source and the bus pass in a few tens of ns.
VN0 node0 0 PWL(0 0.2 10u 0.2 10.01u 1.4 30u 1.4 30.01u 0.2)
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
save v(pad) v(node0) v(vdda) v(xdut.on0) v(xdut.bufon)
tran 5n 50u 0 20n

* Buffered read in place before the first step
meas tran gate_on find v(xdut.on0) at=9u
meas tran buffer_on find v(xdut.bufon) at=9u
meas tran pad_low find v(pad) at=9.9u
meas tran pad_high find v(pad) at=29.9u
meas tran pad_end find v(pad) at=49.9u
let supply = v(vdda)[0]
let settled = (abs(pad_low - 0.2) lt 0.02) * (abs(pad_high - 1.4) lt 0.02) * (abs(pad_end - 0.2) lt 0.02)
if (gate_on < 0.9 * supply) | (buffer_on < 0.9 * supply) | (settled eq 0)
  echo "ds_slew: no buffered read, gate $&gate_on V, enable $&buffer_on V, pad $&pad_low $&pad_high $&pad_end V"
  echo "slew_rise_v_us = nan"
  echo "slew_fall_v_us = nan"
  quit 1
end

* Slope between 20 and 80 % of each step
let swing = pad_high - pad_low
let lower = pad_low + 0.2 * swing
let upper = pad_low + 0.8 * swing
meas tran rise_lower when v(pad)=$&lower rise=1 from=10u to=30u
meas tran rise_upper when v(pad)=$&upper rise=1 from=10u to=30u
meas tran fall_upper when v(pad)=$&upper fall=1 from=30u to=50u
meas tran fall_lower when v(pad)=$&lower fall=1 from=30u to=50u
let slew_rise_v_us = 0.6 * swing / (rise_upper - rise_lower) / 1e6
let slew_fall_v_us = 0.6 * swing / (fall_lower - fall_upper) / 1e6
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
.endc
.end
