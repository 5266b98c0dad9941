* bectap kick: input disturbance and break at every switch edge of a buffered read

.param t_boot=1u
.include ../spice/bectap.spice
.include lib/harness.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes: the settle bench's pairs, then IN3 at the rail and IN2 at 0.35 V
* The unselected inputs move over 1 us, well away from any switch edge.
VN0 node0 0 0.2
VN1 node1 0 0.7
VN2 node2 0 PWL(0 0.9 70u 0.9 71u 0.35)
VN3 node3 0 PWL(0 1.4 60u 1.4 61u {vccd})

* Requests: IN0, IN1, IN0, IN2, IN3, IN2, IN3 at the rail, IN2 at 0.35 V, disable
Ven req_en 0 PWL(0 {vccd} 84u {vccd} 84.002u 0)
Vbyp req_byp 0 0
Vs0 req_s0 0 PWL(0 0 14u 0 14.002u {vccd} 24u {vccd} 24.002u 0 44u 0 44.002u {vccd}
+ 54u {vccd} 54.002u 0 64u 0 64.002u {vccd} 74u {vccd} 74.002u 0)
Vs1 req_s1 0 PWL(0 0 34u 0 34.002u {vccd})

.control
save v(in0) v(in1) v(in2) v(in3) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b)
+ v(xdut.xmux.xt0.mid) v(xdut.xmux.xt1.mid) v(xdut.xmux.xt2.mid) v(xdut.xmux.xt3.mid)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(buf_en) v(bypass)
tran 2n 90u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata kick.dat v(in0) v(in1) v(in2) v(in3) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b)
+ v(xdut.xmux.xt0.mid) v(xdut.xmux.xt1.mid) v(xdut.xmux.xt2.mid) v(xdut.xmux.xt3.mid)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(buf_en) v(bypass)
.endc
.end
