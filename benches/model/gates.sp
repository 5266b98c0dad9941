* bectap model extraction: switch gate lines, open phases and park through bus A's slice of the port

.include port.spice
.include slices.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Controls: IN0 made from the start, then IN1 at 1.1 us, IN2 at 5.6 us and IN0 at 10.1 us
* Each is opened 600 ns before the next one is made, as the controller's break would,
* and each stays made for the 3.5 us that the injection fit reads.
VSEL0 sel0 0 PWL(0 {vccd} 0.5u {vccd} 0.502u 0 10.1u 0 10.102u {vccd})
VSEL1 sel1 0 PWL(0 0 1.1u 0 1.102u {vccd} 5u {vccd} 5.002u 0)
VSEL2 sel2 0 PWL(0 0 5.6u 0 5.602u {vccd} 9.5u {vccd} 9.502u 0)
VSEL3 sel3 0 0
VBYP byp 0 0
VBUFEN bufen 0 {vccd}

* Nodes through the source resistance
VN0 node0 0 0.2
VN1 node1 0 0.7
VN2 node2 0 1.4
VN3 node3 0 {vccd}
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 byp bufen
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap_busa_slice

* Bus B open
VSELB0 selb0 0 0
VSELB1 selb1 0 0
VSELB2 selb2 0 0
VSELB3 selb3 0 0
VPATHB pathb 0 0

* Trim code 0, the untrimmed buffer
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
RLOAD tester 0 1meg

* Tester's voltmeter on PADS: 100 ohm, 20 pF and 100 Mohm
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg

.control
save v(sel0) v(sel1) v(sel2) v(in0) v(in1) v(in2) v(xdut.on1) v(xdut.on0b) v(xdut.on1b) v(xdut.on2b)
+ v(xdut.open1) v(xdut.bus)
* The injection fit reads the inputs on a 10 ns grid, and the BUS charge is the
* integral of a dip some 100 ns long, so 10 ns is enough between points.
tran 1n 13.7u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gates.dat v(sel0) v(sel1) v(sel2) v(in0) v(in1) v(in2) v(xdut.on1) v(xdut.on0b) v(xdut.on1b)
+ v(xdut.on2b) v(xdut.open1) v(xdut.bus)
.endc
.end
