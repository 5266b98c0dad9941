* bectap lshift: flip delay of the six level shifters, both directions, in place

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance
VN0 node0 0 1.2
VN1 node1 0 0.9
VN2 node2 0 0.6
VN3 node3 0 1.8
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Controls: each bit high for 200 ns in turn, 2 ns edges
* IN0 is selected again around the bypass pulse, so that BUS is never left floating
* when the bypass well ties to it. Only the first pulse of SEL0 is measured.
VSEL0 sel0 0 PWL(0 0 100n 0 102n {vccd} 300n {vccd} 302n 0 1600n 0 1602n {vccd} 2000n {vccd} 2002n 0)
VSEL1 sel1 0 PWL(0 0 500n 0 502n {vccd} 700n {vccd} 702n 0)
VSEL2 sel2 0 PWL(0 0 900n 0 902n {vccd} 1100n {vccd} 1102n 0)
VSEL3 sel3 0 PWL(0 0 1300n 0 1302n {vccd} 1500n {vccd} 1502n 0)
VBYP bypass 0 PWL(0 0 1700n 0 1702n {vccd} 1900n {vccd} 1902n 0)
VBUF buf_en 0 PWL(0 0 2100n 0 2102n {vccd} 2300n {vccd} 2302n 0)

XDUT vdda vccd 0 in0 in1 in2 in3 pad iref sel0 sel1 sel2 sel3 bypass buf_en bectap

* Tester
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg

.control
save v(vdda) v(vccd)
+ v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon) v(xdut.bufon)
+ v(xdut.on0b) v(xdut.on1b) v(xdut.on2b) v(xdut.on3b) v(xdut.byponb) v(xdut.bufonb)
* A 1 ns step limit, because the default one let ngspice stall on a PWL corner at
* ff, 125 C and 3.0 V.
tran 0.05n 2.5u 0 1n

* Input edges at half of VCCD, outputs at half of VDDA
let vccd_half = 0.5 * v(vccd)[0]
let vdda_half = 0.5 * v(vdda)[0]
set vccd_half = "$&vccd_half"
set vdda_half = "$&vdda_half"
set worst = 0
set worst_at = none
set failed = 0

foreach bit 0 1 2 3 4 5
  if $bit eq 0
    set q = on0
    set qb = on0b
  end
  if $bit eq 1
    set q = on1
    set qb = on1b
  end
  if $bit eq 2
    set q = on2
    set qb = on2b
  end
  if $bit eq 3
    set q = on3
    set qb = on3b
  end
  if $bit eq 4
    set q = bypon
    set qb = byponb
  end
  if $bit eq 5
    set q = bufon
    set qb = bufonb
  end

  let in_rise = -1
  let in_fall = -1
  let q_rise = -1
  let q_fall = -1
  let qb_fall = -1
  let qb_rise = -1
  meas tran in_rise when v(xdut.d$bit)=$vccd_half rise=1
  meas tran in_fall when v(xdut.d$bit)=$vccd_half fall=1
  meas tran q_rise when v(xdut.$q)=$vdda_half rise=1
  meas tran q_fall when v(xdut.$q)=$vdda_half fall=1
  meas tran qb_fall when v(xdut.$qb)=$vdda_half fall=1
  meas tran qb_rise when v(xdut.$qb)=$vdda_half rise=1

  * every edge must be found, and each output must follow its own input
  let found = (in_rise gt 0) * (in_fall gt 0) * (q_rise gt in_rise) * (q_fall gt in_fall)
  let found = found * (qb_fall gt in_rise) * (qb_rise gt in_fall) * (in_fall gt q_rise)
  if found eq 0
    echo "lshift: bit $bit did not flip both ways"
    set failed = 1
  else
    let up = (q_rise - in_rise) * 1e9
    let down = (q_fall - in_fall) * 1e9
    let up_complement = (qb_fall - in_rise) * 1e9
    let down_complement = (qb_rise - in_fall) * 1e9
    let bit_worst = up
    if down gt bit_worst
      let bit_worst = down
    end
    if up_complement gt bit_worst
      let bit_worst = up_complement
    end
    if down_complement gt bit_worst
      let bit_worst = down_complement
    end
    echo "lshift: bit $bit rise $&up ns ($&up_complement ns), fall $&down ns ($&down_complement ns)"
    if bit_worst gt $worst
      set worst = "$&bit_worst"
      set worst_at = $bit
    end
  end
end

if $failed eq 0
  echo "lshift: worst on bit $worst_at"
  echo "delay_ns = $worst"
else
  echo "delay_ns = nan"
end
.endc
.end
