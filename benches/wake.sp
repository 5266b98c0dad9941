* bectap wake: bypass forced near VDDA, then a buffered read at the bottom of the range

.param t_boot=1u
.include ../spice/bectap.spice
.include lib/port.spice
.include ../build/controls/wake.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes: IN0 at the bottom of the input range
VN0 node0 0 0.2
VN1 node1 0 0.9
VN2 node2 0 0.35
VN3 node3 0 {vccd}

* Tester forces the pad to VDDA - 0.3 V through its relay while in bypass of IN2
VFORCE force 0 {vdd - 0.3}
SFORCE force tester relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRELAY relay 0 PWL(0 1 10u 1 10.002u 0)

* Requests: bypass of IN2, then a read of IN0 as the relay opens
* The controller answers them in build/controls/wake.spice, at its own timing.
Ven req_en 0 {vccd}
Vbyp req_byp 0 PWL(0 {vccd} 10u {vccd} 10.002u 0)
Vs0 req_s0 0 0
Vs1 req_s1 0 PWL(0 {vccd} 10u {vccd} 10.002u 0)

.control
save v(tester) v(ready) v(bypass) v(xdut.bus) v(xdut.padi) v(xdut.busb) v(xdut.padsi)
tran 5n 24u 0 50n
let t_bypass = -1
let t_ready = -1
meas tran t_bypass when v(bypass)=0.8 rise=1
meas tran pad_forced find v(tester) at=9.9u
meas tran t_ready when v(ready)=0.8 rise=2
if (t_bypass lt 0) + (t_ready lt 0) > 0
  echo "wake: the bypass or the read was never made"
  echo "error_mv = nan"
else
  meas tran pad find v(tester) at=t_ready
  let error_mv = abs(pad - 0.2) * 1000
  echo "pad_forced_v = $&pad_forced"
  echo "error_mv = $&error_mv"
end

* lowest BUS, PADI, BUSB and PADSI from the bypass on
meas tran bus_low min v(xdut.bus) from=3u to=24u
meas tran padi_low min v(xdut.padi) from=3u to=24u
meas tran busb_low min v(xdut.busb) from=3u to=24u
meas tran padsi_low min v(xdut.padsi) from=3u to=24u
let bus_min_v = min(min(bus_low, padi_low), min(busb_low, padsi_low))
echo "bus_min_v = $&bus_min_v"
.endc
.end
