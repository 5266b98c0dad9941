* bectap model: the steps that model_settle compares, on the transistors

.include port.spice
.param t_boot=1u
.include bench_port.spice
.include ../../build/controls/model/steps.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes: IN2 at the bottom of the VBE range, IN1 and IN0 0.5 V and 1 V above it
VN0 node0 0 1.35
VN1 node1 0 0.85
VN2 node2 0 0.35
VN3 node3 0 {vccd}

* Tester forces the pad to VDDA - 0.3 V through its relay until the wake
* The bypass is made at about 3.6 us, and its slow gates have two microseconds to
* close fully, so the pad that the wake finds is the bypass's and not its edge's.
VFORCE force 0 {vdd - 0.3}
SFORCE force tester relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRELAY relay 0 PWL(0 1 5.6u 1 5.602u 0)

* Requests: bypass of IN0, then the wake into a read of IN2, and 0.5 V steps up
* through IN1 to IN0 and back down. The controller answers them in
* build/controls/model/steps.spice, at its own timing.
* The wake gets 6.5 us, because the bypass's gate holds STAGE1 at VSS, so the wake
* first lifts the output toward VDDA and then slews it down, in up to 6.1 us at ss_cold.
Ven req_en 0 {vccd}
Vbyp req_byp 0 PWL(0 {vccd} 5.6u {vccd} 5.602u 0)
Vs0 req_s0 0 PWL(0 0 12.1u 0 12.102u {vccd} 16.6u {vccd} 16.602u 0 21.1u 0 21.102u {vccd} 25.6u {vccd} 25.602u 0)
Vs1 req_s1 0 PWL(0 0 5.6u 0 5.602u {vccd} 12.1u {vccd} 12.102u 0 25.6u 0 25.602u {vccd})
Vsb0 req_sb0 0 0
Vsb1 req_sb1 0 0
Vbusb req_busb 0 0

.control
save v(tester) v(req_s0) v(req_s1) v(req_byp)
* The settling times are read to 1 mV over about 3 to 5 us, and 50 ns keeps each
* within 2 %. The control pins are the controller's answer to the requests above,
* written by benches/lib/controls.py, so no clock sets the points.
tran 5n 30.1u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata steps.dat v(tester) v(req_s0) v(req_s1) v(req_byp)
.endc
.end
