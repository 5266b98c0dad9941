* bectap disable: the port disabled in the middle of a break, then enabled on another channel

.param t_boot=1u
.include ../spice/bectap.spice
.include lib/port.spice
.include ../build/controls/disable.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes: IN0 at the bottom of the range, IN1 near its top, IN2 mid range
VN0 node0 0 0.2
VN1 node1 0 1.4
VN2 node2 0 0.7
VN3 node3 0 {vccd}

* Requests: a read of IN0, IN1 at 14 us, a disable 200 ns later inside the break,
* then an enable on IN2 at 20 us. The controller answers them in
* build/controls/disable.spice, at its own timing.
Ven req_en 0 PWL(0 {vccd} 14.2u {vccd} 14.202u 0 20u 0 20.002u {vccd})
Vbyp req_byp 0 0
Vs0 req_s0 0 PWL(0 0 14u 0 14.002u {vccd} 20u {vccd} 20.002u 0)
Vs1 req_s1 0 PWL(0 0 20u 0 20.002u {vccd})

.control
save v(in0) v(in1) v(in2) v(in3) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b)
+ v(xdut.xmux.xt0.mid) v(xdut.xmux.xt1.mid) v(xdut.xmux.xt2.mid) v(xdut.xmux.xt3.mid)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(buf_en) v(bypass) v(ready) v(tester) v(xdut.padi)
+ v(xdut.xbuf.stage1) v(xdut.bus)
+ v(xdut.son0) v(xdut.son1) v(xdut.son2) v(xdut.son3)
+ v(xdut.son0b) v(xdut.son1b) v(xdut.son2b) v(xdut.son3b)
+ v(xdut.xmux.xs0.mid) v(xdut.xmux.xs1.mid) v(xdut.xmux.xs2.mid) v(xdut.xmux.xs3.mid)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(pathb) v(xdut.busb) v(xdut.padsi)
tran 2n 34u 0 20n

* pad at the rise of ready after the second enable, and the lowest PADI
let t_read = -1
meas tran t_read when v(ready)=0.8 rise=2
meas tran padi_min min v(xdut.padi) from=14u to=34u
if t_read lt 20u
  echo "disable: ready did not rise after the second enable"
  echo "read_mv = nan"
else
  meas tran pad find v(tester) at=t_read
  let read_mv = abs(pad - 0.7) * 1000
  echo "read_mv = $&read_mv"
end
echo "padi_min_v = $&padi_min"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata kick.dat v(in0) v(in1) v(in2) v(in3) v(node0) v(node1) v(node2) v(node3)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b)
+ v(xdut.xmux.xt0.mid) v(xdut.xmux.xt1.mid) v(xdut.xmux.xt2.mid) v(xdut.xmux.xt3.mid)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(buf_en) v(bypass) v(xdut.padi) v(xdut.xbuf.stage1) v(xdut.bus)
+ v(xdut.son0) v(xdut.son1) v(xdut.son2) v(xdut.son3)
+ v(xdut.son0b) v(xdut.son1b) v(xdut.son2b) v(xdut.son3b)
+ v(xdut.xmux.xs0.mid) v(xdut.xmux.xs1.mid) v(xdut.xmux.xs2.mid) v(xdut.xmux.xs3.mid)
+ v(selb0) v(selb1) v(selb2) v(selb3) v(pathb) v(xdut.busb) v(xdut.padsi)
.endc
.end
