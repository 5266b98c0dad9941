* bectap powerseq: VDDA before VCCD, VCCD with reset held, VCCD lost in a read and a bypass

.param t_boot=1.075m
.include ../spice/bectap.spice
.include lib/port.spice
.include ../build/controls/powerseq.spice

* VDDA: 1 ms ramp, off, then a 10 us ramp
VDDA vdda 0 PWL(0 0 1m {vdd} 1.01m {vdd} 1.02m 0 1.05m 0 1.06m {vdd})

* VCCD: up with reset held, lost during the read and during the bypass
VCCD vccd 0 PWL(0 0 1.065m 0 1.070m {vccd} 1.117m {vccd} 1.118m 0 1.124m 0 1.125m {vccd}
+ 1.130m {vccd} 1.131m 0 1.137m 0)

* Nodes
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
* IN3 is the LDO rail, which is VCCD itself
VN3 node3 vccd 0

* Requests from the VCCD domain: read IN0 with bus B on IN3, then bypass of IN0
* from 1.127 ms. The read lasts 40 us, so that bus B's slow channel has closed
* when VCCD is lost. Each request follows VCCD, as the logic that drives it would,
* and the controller answers them in build/controls/powerseq.spice, whose output
* stages collapse with VCCD.
Ven req_en 0 PWL(0 0 1.065m 0 1.070m {vccd} 1.117m {vccd} 1.118m 0 1.124m 0 1.125m {vccd}
+ 1.130m {vccd} 1.131m 0)
Vbyp req_byp 0 PWL(0 0 1.127m 0 1.127002m {vccd} 1.130m {vccd} 1.131m 0)
Vs0 req_s0 0 0
Vs1 req_s1 0 0
Vsb0 req_sb0 0 PWL(0 0 1.065m 0 1.070m {vccd} 1.117m {vccd} 1.118m 0 1.124m 0 1.125m {vccd}
+ 1.130m {vccd} 1.131m 0)
Vsb1 req_sb1 0 PWL(0 0 1.065m 0 1.070m {vccd} 1.117m {vccd} 1.118m 0 1.124m 0 1.125m {vccd}
+ 1.130m {vccd} 1.131m 0)
Vbusb req_busb 0 PWL(0 0 1.065m 0 1.070m {vccd} 1.117m {vccd} 1.118m 0 1.124m 0 1.125m {vccd}
+ 1.130m {vccd} 1.131m 0)

* Control margins: positive where a control lies above half of VDDA, or, for the
* PMOS gates, below it
Bm0 margin_on0 0 V = v(xdut.on0) - 0.5 * v(vdda)
Bm1 margin_on1 0 V = v(xdut.on1) - 0.5 * v(vdda)
Bm2 margin_on2 0 V = v(xdut.on2) - 0.5 * v(vdda)
Bm3 margin_on3 0 V = v(xdut.on3) - 0.5 * v(vdda)
Bm4 margin_byp 0 V = v(xdut.bypon) - 0.5 * v(vdda)
Bm5 margin_buf 0 V = v(xdut.bufon) - 0.5 * v(vdda)
Bn0 margin_on0b 0 V = 0.5 * v(vdda) - v(xdut.on0b)
Bn1 margin_on1b 0 V = 0.5 * v(vdda) - v(xdut.on1b)
Bn2 margin_on2b 0 V = 0.5 * v(vdda) - v(xdut.on2b)
Bn3 margin_on3b 0 V = 0.5 * v(vdda) - v(xdut.on3b)
Bn4 margin_bypb 0 V = 0.5 * v(vdda) - v(xdut.byponb)
Bs0 margin_son0 0 V = v(xdut.son0) - 0.5 * v(vdda)
Bs1 margin_son1 0 V = v(xdut.son1) - 0.5 * v(vdda)
Bs2 margin_son2 0 V = v(xdut.son2) - 0.5 * v(vdda)
Bs3 margin_son3 0 V = v(xdut.son3) - 0.5 * v(vdda)
Bs4 margin_pon 0 V = v(xdut.pon) - 0.5 * v(vdda)
Bsn0 margin_son0b 0 V = 0.5 * v(vdda) - v(xdut.son0b)
Bsn1 margin_son1b 0 V = 0.5 * v(vdda) - v(xdut.son1b)
Bsn2 margin_son2b 0 V = 0.5 * v(vdda) - v(xdut.son2b)
Bsn3 margin_son3b 0 V = 0.5 * v(vdda) - v(xdut.son3b)
Bsn4 margin_ponb 0 V = 0.5 * v(vdda) - v(xdut.ponb)

* Trim lines: positive where a bit of the code is set
Bt0 margin_t0 0 V = v(xdut.t0) - 0.5 * v(vdda)
Bt1 margin_t1 0 V = v(xdut.t1) - 0.5 * v(vdda)
Bt2 margin_t2 0 V = v(xdut.t2) - 0.5 * v(vdda)
Bt3 margin_t3 0 V = v(xdut.t3) - 0.5 * v(vdda)
Bt4 margin_t4 0 V = v(xdut.t4) - 0.5 * v(vdda)
Bt5 margin_t5 0 V = v(xdut.t5) - 0.5 * v(vdda)
Bt6 margin_t6 0 V = v(xdut.t6) - 0.5 * v(vdda)

.control
save v(margin_on0) v(margin_on1) v(margin_on2) v(margin_on3) v(margin_byp) v(margin_buf)
+ v(margin_on0b) v(margin_on1b) v(margin_on2b) v(margin_on3b) v(margin_bypb)
+ v(margin_son0) v(margin_son1) v(margin_son2) v(margin_son3) v(margin_pon)
+ v(margin_son0b) v(margin_son1b) v(margin_son2b) v(margin_son3b) v(margin_ponb)
+ v(margin_t0) v(margin_t1) v(margin_t2) v(margin_t3) v(margin_t4) v(margin_t5) v(margin_t6)
+ v(ready) v(vdda) v(vccd)
* Without a step limit ngspice would take the 10 ns TSTEP as one over all 1.1 ms.
* The sources' edges are breakpoints, so 1 us is enough between them.
tran 10n 1.138m 0 1u

* Windows: slow ramp, fast ramp, VCCD ramp with reset held, VCCD lost in a read and in a bypass
compose window_from values 0.3m 1.053m 1.065m 1.120m 1.133m
compose window_to values 1.01m 1.065m 1.075m 1.124m 1.137m
let paths = 0
let buffer = 0
let trim = 0
let index = 0
while index < length(window_from)
  let from = window_from[index]
  let to = window_to[index]
  meas tran worst_on0 max v(margin_on0) from=$&from to=$&to
  meas tran worst_on1 max v(margin_on1) from=$&from to=$&to
  meas tran worst_on2 max v(margin_on2) from=$&from to=$&to
  meas tran worst_on3 max v(margin_on3) from=$&from to=$&to
  meas tran worst_byp max v(margin_byp) from=$&from to=$&to
  meas tran worst_buf max v(margin_buf) from=$&from to=$&to
  meas tran worst_on0b max v(margin_on0b) from=$&from to=$&to
  meas tran worst_on1b max v(margin_on1b) from=$&from to=$&to
  meas tran worst_on2b max v(margin_on2b) from=$&from to=$&to
  meas tran worst_on3b max v(margin_on3b) from=$&from to=$&to
  meas tran worst_bypb max v(margin_bypb) from=$&from to=$&to
  foreach line son0 son1 son2 son3 pon son0b son1b son2b son3b ponb
    meas tran worst_$line max v(margin_$line) from=$&from to=$&to
  end
  meas tran worst_t0 max v(margin_t0) from=$&from to=$&to
  meas tran worst_t1 max v(margin_t1) from=$&from to=$&to
  meas tran worst_t2 max v(margin_t2) from=$&from to=$&to
  meas tran worst_t3 max v(margin_t3) from=$&from to=$&to
  meas tran worst_t4 max v(margin_t4) from=$&from to=$&to
  meas tran worst_t5 max v(margin_t5) from=$&from to=$&to
  meas tran worst_t6 max v(margin_t6) from=$&from to=$&to
  let closed = (worst_on0 gt 0) + (worst_on1 gt 0) + (worst_on2 gt 0) + (worst_on3 gt 0) + (worst_byp gt 0)
  let closed = closed + (worst_on0b gt 0) + (worst_on1b gt 0) + (worst_on2b gt 0) + (worst_on3b gt 0)
  let closed = closed + (worst_bypb gt 0)
  let closed = closed + (worst_son0 gt 0) + (worst_son1 gt 0) + (worst_son2 gt 0) + (worst_son3 gt 0)
  let closed = closed + (worst_pon gt 0) + (worst_son0b gt 0) + (worst_son1b gt 0) + (worst_son2b gt 0)
  let closed = closed + (worst_son3b gt 0) + (worst_ponb gt 0)
  let worst_gate = vecmax(worst_on0) + 0
  foreach margin worst_on1 worst_on2 worst_on3 worst_byp worst_on0b worst_on1b worst_on2b worst_on3b worst_bypb worst_son0 worst_son1 worst_son2 worst_son3 worst_pon worst_son0b worst_son1b worst_son2b worst_son3b worst_ponb
    if $margin gt worst_gate
      let worst_gate = $margin
    end
  end
  let paths = paths + closed
  let buffer = buffer + (worst_buf gt 0)
  let set = (worst_t0 gt 0) + (worst_t1 gt 0) + (worst_t2 gt 0) + (worst_t3 gt 0)
  let set = set + (worst_t4 gt 0) + (worst_t5 gt 0) + (worst_t6 gt 0)
  let trim = trim + set
  echo "window $&index: gate lines past half of VDDA $&closed, worst gate margin $&worst_gate V, buffer margin $&worst_buf V, trim bits set $&set"
  let index = index + 1
end

* The read, bus B's path to IN3 and the bypass must have been made before VCCD
* was lost
let read_made = -1
meas tran read_made when v(ready)=0.8 rise=1
meas tran read_path max v(margin_on0) from=1.116m to=1.117m
meas tran read_path_pmos max v(margin_on0b) from=1.116m to=1.117m
meas tran kelvin_path max v(margin_son3) from=1.116m to=1.117m
meas tran kelvin_path_pmos max v(margin_son3b) from=1.116m to=1.117m
meas tran pads_path max v(margin_pon) from=1.116m to=1.117m
meas tran bypass_path max v(margin_byp) from=1.129m to=1.130m
meas tran bypass_path_pmos max v(margin_bypb) from=1.129m to=1.130m
let made = (read_made gt 0) * (read_path gt 0) * (bypass_path gt 0)
let made = made * (read_path_pmos gt 0) * (bypass_path_pmos gt 0)
let made = made * (kelvin_path gt 0) * (kelvin_path_pmos gt 0) * (pads_path gt 0)
if made eq 0
  echo "powerseq: the read, bus B's path or the bypass was never made, so the drops prove nothing"
  echo "paths_closed = nan"
  echo "buffer_on = nan"
  echo "trim_set = nan"
else
  echo "paths_closed = $&paths"
  echo "buffer_on = $&buffer"
  echo "trim_set = $&trim"
end
.endc
.end
