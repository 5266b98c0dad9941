* bectap settle: 0.5 V channel steps at both ends of the input range

.param t_boot=1u
.include ../spice/bectap.spice
.include lib/harness.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Two 0.5 V pairs, one at each end of the input range
VN0 node0 0 0.2
VN1 node1 0 0.7
VN2 node2 0 0.9
VN3 node3 0 1.4

* Requests: IN0, IN1 up, IN0 down, IN2 (not measured), IN3 up, IN2 down
Ven req_en 0 {vccd}
Vbyp req_byp 0 0
Vs0 req_s0 0 PWL(0 0 14u 0 14.002u {vccd} 22u {vccd} 22.002u 0 38u 0 38.002u {vccd} 46u {vccd} 46.002u 0)
Vs1 req_s1 0 PWL(0 0 30u 0 30.002u {vccd})
Vsb0 req_sb0 0 0
Vsb1 req_sb1 0 0
Vbusb req_busb 0 0

.control
save v(tester) v(req_s0) v(req_s1)
* The clock's edges set most of the points, and 50 ns caps the rest, which
* settle.py interpolates to well under 1 % of a settling time.
tran 5n 54u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.dat v(tester) v(req_s0) v(req_s1)
.endc
.end
