* bectap read: unlock, enable and read IN0 to IN2 through the buffer

.param t_boot=1u
.include ../spice/bectap.spice
.include lib/harness.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes: bandgap, LDO feedback tap, VBE, LDO rail
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
VN3 node3 0 {vccd}

* Requests: enable on IN0, then IN1 at 12.2 us and IN2 at 19.4 us, each about half
* a microsecond after the last rise of ready
Ven req_en 0 {vccd}
Vbyp req_byp 0 0
Vs0 req_s0 0 PWL(0 0 12.2u 0 12.202u {vccd} 19.4u {vccd} 19.402u 0)
Vs1 req_s1 0 PWL(0 0 19.4u 0 19.402u {vccd})
Vsb0 req_sb0 0 0
Vsb1 req_sb1 0 0
Vbusb req_busb 0 0

.control
save v(tester) v(ready)
* The clock's edges set most of the points, and 50 ns caps the rest.
tran 5n 27u 0 50n

* Pad at each rising edge of ready
let t_read0 = -1
let t_read1 = -1
let t_read2 = -1
meas tran t_read0 when v(ready)=0.8 rise=1
meas tran t_read1 when v(ready)=0.8 rise=2
meas tran t_read2 when v(ready)=0.8 rise=3
let missing = (t_read0 lt 0) + (t_read1 lt 0) + (t_read2 lt 0)
if missing > 0
  echo "read: ready rose fewer than three times"
  echo "error_mv = nan"
else
  meas tran pad0 find v(tester) at=t_read0
  meas tran pad1 find v(tester) at=t_read1
  meas tran pad2 find v(tester) at=t_read2
  let error0 = abs(pad0 - 1.2) * 1000
  let error1 = abs(pad1 - 0.9) * 1000
  let error2 = abs(pad2 - 0.6) * 1000
  let error_mv = max(max(error0, error1), error2)
  echo "read_in0_mv = $&error0"
  echo "read_in1_mv = $&error1"
  echo "read_in2_mv = $&error2"
  echo "error_mv = $&error_mv"
end
.endc
.end
