* bectap lshift: latch flip delay of the six level shifters and the gate edges at the switches

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
VN3 node3 0 {vccd}
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Controls: each bit high for 8 us in turn, 2 ns edges
* The slow gate lines need up to 4 us at ss, 125 C and 3.0 V to finish a closing
* edge into a PMOS gate that inverts at the top of the range.
* Channel 0 is made again with the buffer's enable, as the controller does, because
* disabling the buffer with every path open and BUS parked pulls PADI 0.1 V below
* VSS through Cc, where ngspice stalls on the protection diode's inner node.
VSEL0 sel0 0 PWL(0 0 0.5u 0 0.502u {vccd} 8.5u {vccd} 8.502u 0 50.5u 0 50.502u {vccd} 58.5u {vccd} 58.502u 0)
VSEL1 sel1 0 PWL(0 0 10.5u 0 10.502u {vccd} 18.5u {vccd} 18.502u 0)
VSEL2 sel2 0 PWL(0 0 20.5u 0 20.502u {vccd} 28.5u {vccd} 28.502u 0)
VSEL3 sel3 0 PWL(0 0 30.5u 0 30.502u {vccd} 38.5u {vccd} 38.502u 0)
VBYP bypass 0 PWL(0 0 40.5u 0 40.502u {vccd} 48.5u {vccd} 48.502u 0)
VBUF buf_en 0 PWL(0 0 50.5u 0 50.502u {vccd} 58.5u {vccd} 58.502u 0)

XDUT vdda vccd 0 in0 in1 in2 in3 pad iref sel0 sel1 sel2 sel3 bypass buf_en trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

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

.control
save v(vdda) v(vccd)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
+ v(xdut.xshift.xbit0.x) v(xdut.xshift.xbit1.x) v(xdut.xshift.xbit2.x)
+ v(xdut.xshift.xbit3.x) v(xdut.xshift.xbit4.x) v(xdut.xshift.xbit5.x)
+ v(xdut.xshift.xbit0.y) v(xdut.xshift.xbit1.y) v(xdut.xshift.xbit2.y)
+ v(xdut.xshift.xbit3.y) v(xdut.xshift.xbit4.y) v(xdut.xshift.xbit5.y)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b) v(xdut.byponb)
* A 1 ns step limit, because the default one let ngspice stall on a PWL corner at
* ff, 125 C and 3.0 V.
tran 0.05n 60u 0 1n

* Input edges at half of VCCD, latch nodes at half of VDDA
let vccd_half = 0.5 * v(vccd)[0]
let vdda_half = 0.5 * v(vdda)[0]
let vdda_low = 0.1 * v(vdda)[0]
let vdda_high = 0.9 * v(vdda)[0]
set vccd_half = "$&vccd_half"
set vdda_half = "$&vdda_half"
set vdda_low = "$&vdda_low"
set vdda_high = "$&vdda_high"
set worst = 0
set worst_at = none
set edge_worst = 0
set edge_worst_at = none
set failed = 0

foreach bit 0 1 2 3 4 5
  set x = xshift.xbit{$bit}.x
  set y = xshift.xbit{$bit}.y

  let in_rise = -1
  let in_fall = -1
  let x_fall = -1
  let x_rise = -1
  let y_rise = -1
  let y_fall = -1
  meas tran in_rise when v(xdut.d$bit)=$vccd_half rise=1
  meas tran in_fall when v(xdut.d$bit)=$vccd_half fall=1
  meas tran x_fall when v(xdut.$x)=$vdda_half fall=1
  meas tran x_rise when v(xdut.$x)=$vdda_half rise=1
  meas tran y_rise when v(xdut.$y)=$vdda_half rise=1
  meas tran y_fall when v(xdut.$y)=$vdda_half fall=1

  * every edge must be found, and each latch node must follow its own input
  let found = (in_rise gt 0) * (in_fall gt 0) * (x_fall gt in_rise) * (x_rise gt in_fall)
  let found = found * (y_rise gt in_rise) * (y_fall gt in_fall) * (in_fall gt x_fall)
  if found eq 0
    echo "lshift: bit $bit did not flip both ways"
    set failed = 1
  else
    let set_x = (x_fall - in_rise) * 1e9
    let reset_x = (x_rise - in_fall) * 1e9
    let set_y = (y_rise - in_rise) * 1e9
    let reset_y = (y_fall - in_fall) * 1e9
    let bit_worst = vecmax(set_x) + 0
    if reset_x gt bit_worst
      let bit_worst = reset_x
    end
    if set_y gt bit_worst
      let bit_worst = set_y
    end
    if reset_y gt bit_worst
      let bit_worst = reset_y
    end
    echo "lshift: bit $bit set $&set_x ns ($&set_y ns), reset $&reset_x ns ($&reset_y ns)"
    if bit_worst gt $worst
      set worst = "$&bit_worst"
      set worst_at = $bit
    end
  end

  * gate lines of the switch bits, 10 to 90 % of VDDA either way
  if $bit lt 5
    if $bit eq 4
      set q = bypon
      set qb = byponb
    else
      set q = on$bit
      set qb = on{$bit}b
    end
    let on_up = -1
    let on_down = -1
    let onb_down = -1
    let onb_up = -1
    meas tran on_up trig v(xdut.$q) val=$vdda_low rise=1 targ v(xdut.$q) val=$vdda_high rise=1
    meas tran on_down trig v(xdut.$q) val=$vdda_high fall=1 targ v(xdut.$q) val=$vdda_low fall=1
    meas tran onb_down trig v(xdut.$qb) val=$vdda_high fall=1 targ v(xdut.$qb) val=$vdda_low fall=1
    meas tran onb_up trig v(xdut.$qb) val=$vdda_low rise=1 targ v(xdut.$qb) val=$vdda_high rise=1
    let edges = (on_up gt 0) * (on_down gt 0) * (onb_down gt 0) * (onb_up gt 0)
    if edges eq 0
      echo "lshift: the gate lines of bit $bit did not swing both ways"
      set failed = 1
    else
      let on_up_ns = on_up * 1e9
      let on_down_ns = on_down * 1e9
      let onb_down_ns = onb_down * 1e9
      let onb_up_ns = onb_up * 1e9
      echo "lshift: bit $bit gate edges, ON up $&on_up_ns ns down $&on_down_ns ns, ONB down $&onb_down_ns ns up $&onb_up_ns ns"
      let line_worst = vecmax(on_up_ns) + 0
      if on_down_ns gt line_worst
        let line_worst = on_down_ns
      end
      if onb_down_ns gt line_worst
        let line_worst = onb_down_ns
      end
      if onb_up_ns gt line_worst
        let line_worst = onb_up_ns
      end
      if line_worst gt $edge_worst
        set edge_worst = "$&line_worst"
        set edge_worst_at = $bit
      end
    end
  end
end

if $failed eq 0
  echo "lshift: worst latch on bit $worst_at, slowest gate edge on bit $edge_worst_at"
  echo "delay_ns = $worst"
  echo "gate_edge_ns = $edge_worst"
else
  echo "delay_ns = nan"
  echo "gate_edge_ns = nan"
end
.endc
.end
