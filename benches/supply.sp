* bectap supply: VDDA current disabled with the reference off, then enabled

.param t_boot=4u
.include ../spice/bectap.spice
.include lib/port.spice
.include ../build/controls/supply.spice

* Supplies
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}

* Nodes
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
VN3 node3 0 {vccd}

* Requests: a read of IN0 once unlocked. The controller answers them in
* build/controls/supply.spice, at its own timing.
Ven req_en 0 {vccd}
Vbyp req_byp 0 0
Vs0 req_s0 0 0
Vs1 req_s1 0 0

.control
save i(VDDA) v(ready)
tran 5n 18u 0 50n

* Disabled: reset held and IREF off until t_boot
meas tran idd_off avg i(VDDA) from=2u to=3.5u
let idd_off_na = -idd_off * 1e9

* Enabled: the read of IN0 is made and settled
let t_ready = -1
meas tran t_ready when v(ready)=0.8 rise=1
if t_ready lt 0
  echo "supply: ready never rose"
  echo "idd_on_ua = nan"
else
  let t_from = t_ready + 0.5u
  let t_to = t_ready + 3u
  meas tran idd_on avg i(VDDA) from=$&t_from to=$&t_to
  let idd_on_ua = -idd_on * 1e6
  echo "idd_on_ua = $&idd_on_ua"
end
echo "idd_off_na = $&idd_off_na"
.endc
.end
