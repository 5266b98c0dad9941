* bectap kick: input disturbance and break at every switch edge of a buffered read

.param t_boot=1u
.include ../spice/bectap.spice
.include lib/port.spice
.include ../build/controls/kick.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes: the settle bench's pairs, then IN3 at the rail and IN2 at 0.35 V, then
* IN3 at 1.5 V for a bypass with the pad forced above it, then IN3 at the rail again
* for bus B
* The unselected inputs move over 1 us, well away from any switch edge.
VN0 node0 0 0.2
VN1 node1 0 0.7
VN2 node2 0 PWL(0 0.9 70u 0.9 71u 0.35)
VN3 node3 0 PWL(0 1.4 60u 1.4 61u {vccd} 86u {vccd} 87u 1.5 101u 1.5 102u {vccd})

* Tester forces the pad to 1.8 V through its relay during the bypass of IN3
VFORCE force 0 1.8
SFORCE force tester relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRELAY relay 0 PWL(0 0 88u 0 88.002u 1 96.6u 1 96.602u 0)

* Requests: IN0, IN1, IN0, IN2, IN3, IN2, IN3 at the rail, IN2 at 0.35 V, disable,
* then a bypass of IN3 whose request toggles every 400 ns five times, the last
* toggle with the force released and a read of IN0. The controller answers them and
* bus B's below in build/controls/kick.spice, at its own timing.
Ven req_en 0 PWL(0 {vccd} 84u {vccd} 84.002u 0 88u 0 88.002u {vccd})
Vbyp req_byp 0 PWL(0 0 88u 0 88.002u {vccd} 95u {vccd} 95.002u 0 95.4u 0 95.402u {vccd}
+ 95.8u {vccd} 95.802u 0 96.2u 0 96.202u {vccd} 96.6u {vccd} 96.602u 0)
Vs0 req_s0 0 PWL(0 0 14u 0 14.002u {vccd} 24u {vccd} 24.002u 0 44u 0 44.002u {vccd}
+ 54u {vccd} 54.002u 0 64u 0 64.002u {vccd} 74u {vccd} 74.002u 0 88u 0 88.002u {vccd}
+ 96.6u {vccd} 96.602u 0)
Vs1 req_s1 0 PWL(0 0 34u 0 34.002u {vccd} 88u {vccd} 88.002u {vccd} 96.6u {vccd} 96.602u 0)

* Bus B: IN1 joined from PADS at 0 V during bus A's reads and released, then, with
* bus A reading IN0, IN3 at the rail joined from PADS left at IN1's level, and IN2 at
* 0.35 V after it with PADS at the rail. The tester leaves PADS to its voltmeter.
Vbusb req_busb 0 PWL(0 0 26u 0 26.002u {vccd} 56u {vccd} 56.002u 0 103u 0 103.002u {vccd})
Vsb0 req_sb0 0 PWL(0 0 26u 0 26.002u {vccd} 133u {vccd} 133.002u 0)
Vsb1 req_sb1 0 PWL(0 0 103u 0 103.002u {vccd})

.control
save v(in0) v(in1) v(in2) v(in3) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b)
+ v(xdut.xmux.xt0.mid) v(xdut.xmux.xt1.mid) v(xdut.xmux.xt2.mid) v(xdut.xmux.xt3.mid)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(buf_en) v(bypass) v(xdut.bus) v(xdut.padi)
+ v(xdut.son0) v(xdut.son1) v(xdut.son2) v(xdut.son3)
+ v(xdut.son0b) v(xdut.son1b) v(xdut.son2b) v(xdut.son3b)
+ v(xdut.xmux.xs0.mid) v(xdut.xmux.xs1.mid) v(xdut.xmux.xs2.mid) v(xdut.xmux.xs3.mid)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(pathb) v(xdut.busb) v(xdut.padsi)
tran 2n 168u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata kick.dat v(in0) v(in1) v(in2) v(in3) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b)
+ v(xdut.xmux.xt0.mid) v(xdut.xmux.xt1.mid) v(xdut.xmux.xt2.mid) v(xdut.xmux.xt3.mid)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(buf_en) v(bypass) v(xdut.bus) v(xdut.padi)
+ v(xdut.son0) v(xdut.son1) v(xdut.son2) v(xdut.son3)
+ v(xdut.son0b) v(xdut.son1b) v(xdut.son2b) v(xdut.son3b)
+ v(xdut.xmux.xs0.mid) v(xdut.xmux.xs1.mid) v(xdut.xmux.xs2.mid) v(xdut.xmux.xs3.mid)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(pathb) v(xdut.busb) v(xdut.padsi)
.endc
.end
