* bectap lshift: latch delay of the level shifters with their drivers and loads, and the gate edges at the switches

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

* Controls: each switch bit high for 6 us and low for 1.5 us in turn, 2 ns edges
* The slow gate lines need up to 4 us at ss, 125 C and 3.0 V to finish a closing
* edge into a PMOS gate that inverts at the top of the range.
* The bypass goes first, while PADI still rests at VSS, because a buffered read
* leaves the pad charged for tens of microseconds. Channel 3 is made with it, as the
* controller always makes a channel with the bypass, because the hold on M6's gate
* would otherwise push Cc's charge into a pad that nothing else holds.
* The buffer runs only with channel 0 made, as the controller enables it, because a
* disable with every path open and BUS parked pulls PADI 0.1 V below VSS through
* Cc, where ngspice stalls on the protection diode's inner node.
* The trim code steps from 0 to -63 and back with the enable, which flips all seven
* trim bits both ways. Their latch edges share the enable's fine steps, which saves
* about 8 % of the run.
VBYP bypass 0 PWL(0 0 0.5u 0 0.502u {vccd} 6.5u {vccd} 6.502u 0)
VSEL0 sel0 0 PWL(0 0 8u 0 8.002u {vccd} 14u {vccd} 14.002u 0)
VBUF buf_en 0 PWL(0 0 8u 0 8.002u {vccd} 14u {vccd} 14.002u 0)
VTRIM trim 0 PWL(0 0 8u 0 8.002u {vccd} 14u {vccd} 14.002u 0)
VSEL1 sel1 0 PWL(0 0 15.5u 0 15.502u {vccd} 21.5u {vccd} 21.502u 0)
VSEL2 sel2 0 PWL(0 0 23u 0 23.002u {vccd} 29u {vccd} 29.002u 0)
VSEL3 sel3 0 PWL(0 0 0.5u 0 0.502u {vccd} 6.5u {vccd} 6.502u 0 30.5u 0 30.502u {vccd} 36.5u {vccd} 36.502u 0)
* One bit of each of bus B's kinds: its channel 0 and its path, which take the
* bypass's and channel 0's windows. Their latches are bus A's, and the slow
* channel's gate line only starts to close in its window.
VSELB0 selb0 0 PWL(0 0 0.5u 0 0.502u {vccd} 6.5u {vccd} 6.502u 0)
VPATHB pathb 0 PWL(0 0 8u 0 8.002u {vccd} 14u {vccd} 14.002u 0)

* Input buffers, as at the top level
XIBUF0 sel0 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XIBUF1 sel1 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XIBUF2 sel2 0 0 vccd vccd d2 sky130_fd_sc_hd__buf_2
XIBUF3 sel3 0 0 vccd vccd d3 sky130_fd_sc_hd__buf_2
XIBUF4 bypass 0 0 vccd vccd d4 sky130_fd_sc_hd__buf_2
XIBUF5 buf_en 0 0 vccd vccd d5 sky130_fd_sc_hd__buf_2
XIBUFT0 trim 0 0 vccd vccd dt0 sky130_fd_sc_hd__buf_2
XIBUFT1 trim 0 0 vccd vccd dt1 sky130_fd_sc_hd__buf_2
XIBUFT2 trim 0 0 vccd vccd dt2 sky130_fd_sc_hd__buf_2
XIBUFT3 trim 0 0 vccd vccd dt3 sky130_fd_sc_hd__buf_2
XIBUFT4 trim 0 0 vccd vccd dt4 sky130_fd_sc_hd__buf_2
XIBUFT5 trim 0 0 vccd vccd dt5 sky130_fd_sc_hd__buf_2
XIBUFT6 trim 0 0 vccd vccd dt6 sky130_fd_sc_hd__buf_2
XIBUFS0 selb0 0 0 vccd vccd ds0 sky130_fd_sc_hd__buf_2
XIBUFS1 0 0 0 vccd vccd ds1 sky130_fd_sc_hd__buf_2
XIBUFS2 0 0 0 vccd vccd ds2 sky130_fd_sc_hd__buf_2
XIBUFS3 0 0 0 vccd vccd ds3 sky130_fd_sc_hd__buf_2
XIBUFSP pathb 0 0 vccd vccd dsp sky130_fd_sc_hd__buf_2

* Shifters
XSHIFT d0 d1 d2 d3 d4 d5 on0 on1 on2 on3 bypon bufon on0b on1b on2b on3b byponb bufonb
+ open0 open1 open2 open3 openp openb0 openb1 openb2 openb3 openbp
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ ds0 ds1 ds2 ds3 dsp son0 son1 son2 son3 pon son0b son1b son2b son3b ponb
+ sopen0 sopen1 sopen2 sopen3 popen sopenb0 sopenb1 sopenb2 sopenb3 popenb vccd vdda 0 bectap_lshift

* Loads: the switches, and the bank and buffer on the enable and trim lines
* The buffer follows BUS into PADI, and the protection and the tester hold PADI as
* at the top level, because the bypass switch's channel charge depends on it.
XMUX in0 in1 in2 in3 bus padi on0 on0b on1 on1b on2 on2b on3 on3b bypon byponb
+ open0 open1 open2 open3 openp openb0 openb1 openb2 openb3 openbp bufon bufonb
+ busb padsi son0 son0b son1 son1b son2 son2b son3 son3b pon ponb
+ sopen0 sopen1 sopen2 sopen3 popen sopenb0 sopenb1 sopenb2 sopenb3 popenb vdda 0 bectap_mux
XBIAS iref vbp bufon bufonb vdda 0 bectap_bias
XBUF bus padi padi vbp bufon bufonb bypon t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ vdda 0 bectap_buffer
XPROT pad padi vdda 0 bectap_protect
XPROTS pads padsi vdda 0 bectap_protect

* Tester
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg

* Wire loads of the top level
CWBUS bus 0 25f
CWPADI padi 0 15f
CWBUSB busb 0 25f
CWPADSI padsi 0 10f
CWVBP vbp 0 10f
CWON0 on0 0 15f
CWON0B on0b 0 15f
CWON1 on1 0 15f
CWON1B on1b 0 15f
CWON2 on2 0 15f
CWON2B on2b 0 15f
CWON3 on3 0 15f
CWON3B on3b 0 15f
CWBYP bypon 0 15f
CWBYPB byponb 0 15f
CWEN bufon 0 15f
CWENB bufonb 0 15f
CWSON0 son0 0 15f
CWSON0B son0b 0 15f
CWSON1 son1 0 15f
CWSON1B son1b 0 15f
CWSON2 son2 0 15f
CWSON2B son2b 0 15f
CWSON3 son3 0 15f
CWSON3B son3b 0 15f
CWPON pon 0 15f
CWPONB ponb 0 15f
CWT0 t0 0 10f
CWTB0 tb0 0 10f
CWT1 t1 0 10f
CWTB1 tb1 0 10f
CWT2 t2 0 10f
CWTB2 tb2 0 10f
CWT3 t3 0 10f
CWTB3 tb3 0 10f
CWT4 t4 0 10f
CWTB4 tb4 0 10f
CWT5 t5 0 10f
CWTB5 tb5 0 10f
CWT6 t6 0 10f
CWTB6 tb6 0 10f

.control
save v(vdda) v(vccd)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(dt0) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5) v(dt6)
+ v(xshift.xbit0.x) v(xshift.xbit1.x) v(xshift.xbit2.x)
+ v(xshift.xbit3.x) v(xshift.xbit4.x) v(xshift.xbit5.x)
+ v(xshift.xbit0.y) v(xshift.xbit1.y) v(xshift.xbit2.y)
+ v(xshift.xbit3.y) v(xshift.xbit4.y) v(xshift.xbit5.y)
+ v(xshift.xbitt0.x) v(xshift.xbitt1.x) v(xshift.xbitt2.x) v(xshift.xbitt3.x)
+ v(xshift.xbitt4.x) v(xshift.xbitt5.x) v(xshift.xbitt6.x)
+ v(xshift.xbitt0.y) v(xshift.xbitt1.y) v(xshift.xbitt2.y) v(xshift.xbitt3.y)
+ v(xshift.xbitt4.y) v(xshift.xbitt5.y) v(xshift.xbitt6.y)
+ v(ds0) v(dsp) v(xshift.xbits0.x) v(xshift.xbitsp.x) v(xshift.xbits0.y) v(xshift.xbitsp.y)
+ v(on0) v(on1) v(on2) v(on3) v(bypon) v(pon)
+ v(on0b) v(on1b) v(on2b) v(on3b) v(byponb) v(ponb)
* The PWL corners are breakpoints and resolve the latch edges. A 100 ns cap reads
* the slow gate edges within about 1 ns of a 1 ns cap, at an eighth of the time.
tran 1n 38u 0 100n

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

* Latch delays of the switch bits, buf_en, the trim bits and bus B's two kinds
foreach bit 0 1 2 3 4 5 t0 t1 t2 t3 t4 t5 t6 s0 sp
  set x = xshift.xbit{$bit}.x
  set y = xshift.xbit{$bit}.y

  let in_rise = -1
  let in_fall = -1
  let x_fall = -1
  let x_rise = -1
  let y_rise = -1
  let y_fall = -1
  meas tran in_rise when v(d$bit)=$vccd_half rise=1
  meas tran in_fall when v(d$bit)=$vccd_half fall=1
  meas tran x_fall when v($x)=$vdda_half fall=1
  meas tran x_rise when v($x)=$vdda_half rise=1
  meas tran y_rise when v($y)=$vdda_half rise=1
  meas tran y_fall when v($y)=$vdda_half fall=1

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
end

* Gate lines of bus A's switch bits and bus B's path bit, 10 to 90 % of VDDA
* either way
foreach bit 0 1 2 3 4 5
  set q = on$bit
  set qb = on{$bit}b
  if $bit eq 4
    set q = bypon
    set qb = byponb
  end
  if $bit eq 5
    set q = pon
    set qb = ponb
  end
  let on_up = -1
  let on_down = -1
  let onb_down = -1
  let onb_up = -1
  meas tran on_up trig v($q) val=$vdda_low rise=1 targ v($q) val=$vdda_high rise=1
  meas tran on_down trig v($q) val=$vdda_high fall=1 targ v($q) val=$vdda_low fall=1
  meas tran onb_down trig v($qb) val=$vdda_high fall=1 targ v($qb) val=$vdda_low fall=1
  meas tran onb_up trig v($qb) val=$vdda_low rise=1 targ v($qb) val=$vdda_high rise=1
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
