* bectap leakage: current into each input, selected, unselected, disabled and bypassed, with bus B in every state

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* States of 20 us, four input patterns in turn
* pattern 0: IN0 to IN2 at 0.2 V
* pattern 1: IN0 to IN2 at 1.4 V
* pattern 2: IN0 at 0.2 V, IN1 and IN2 at 1.4 V
* pattern 3: IN0 at 1.4 V, IN1 and IN2 at 0.2 V
* Selections of four states each, with IN3 at the LDO rail, the corner's VCCD:
*   0 to 3   IN0, IN1, IN2 and IN3 in a buffered read, bus B open
*   4        the port disabled, both buses open
*   5 to 8   bus B on IN0, IN1, IN2 and IN3 while the buffer reads IN1, IN2, IN0, IN0
*   9, 10    both buses on IN3, then on IN1
* PADS is unloaded, because the voltmeter's own current is the tester's load. The
* script prints it apart.
VN0 node0 0 DC 0.2 PULSE(0.2 1.4 20u 20n 20n 19.98u 40u)
VN1 node1 0 DC 0.2 PULSE(0.2 1.4 20u 20n 20n 39.98u 80u)
VN2 node2 0 DC 0.2 PULSE(0.2 1.4 20u 20n 20n 39.98u 80u)
VN3 node3 0 DC {vccd}
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Controls: each channel of bus A opens 200 ns before the next one closes, and each
* of bus B 3 us before, after its path has closed onto the parked BUSB. A selection
* with bus B joined starts with two states unmeasured, in which bus B's slow channel
* closes and its gate lines settle.
VSEL0 sel0 0 DC 0 PWL(0 0 0.2u 0 0.202u {vccd} 80u {vccd} 80.002u 0 640.2u 0 640.202u {vccd}
+ 880u {vccd} 880.002u 0)
VSEL1 sel1 0 DC 0 PWL(0 0 80.2u 0 80.202u {vccd} 160u {vccd} 160.002u 0 400.2u 0 400.202u {vccd}
+ 520u {vccd} 520.002u 0 1000.2u 0 1000.202u {vccd})
VSEL2 sel2 0 DC 0 PWL(0 0 160.2u 0 160.202u {vccd} 240u {vccd} 240.002u 0 520.2u 0 520.202u {vccd}
+ 640u {vccd} 640.002u 0)
VSEL3 sel3 0 DC 0 PWL(0 0 240.2u 0 240.202u {vccd} 320u {vccd} 320.002u 0 880.2u 0 880.202u {vccd}
+ 1000u {vccd} 1000.002u 0)
VBYP bypass 0 0
VBUF buf_en 0 DC 0 PWL(0 0 0.2u 0 0.202u {vccd} 320u {vccd} 320.002u 0 400.2u 0 400.202u {vccd})
VSELB0 selb0 0 DC 0 PWL(0 0 403u 0 403.002u {vccd} 520u {vccd} 520.002u 0)
VSELB1 selb1 0 DC 0 PWL(0 0 523u 0 523.002u {vccd} 640u {vccd} 640.002u 0 1003u 0 1003.002u {vccd})
VSELB2 selb2 0 DC 0 PWL(0 0 643u 0 643.002u {vccd} 760u {vccd} 760.002u 0)
VSELB3 selb3 0 DC 0 PWL(0 0 763u 0 763.002u {vccd} 1000u {vccd} 1000.002u 0)
VPATHB pathb 0 DC 0 PWL(0 0 400.2u 0 400.202u {vccd})

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 bypass buf_en
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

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

* PADS with no tester, only the pad's own 2 pF
* A bare node there stalls ngspice on the protection diode's inner node.
CPADS pads 0 2p

.control
save v(node0) v(node1) v(node2) v(node3) v(in0) v(in1) v(in2) v(in3) v(vdda) v(vccd) v(tester)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon) v(xdut.bufon)
+ v(xdut.son0) v(xdut.son1) v(xdut.son2) v(xdut.son3) v(xdut.pon)
+ v(xdut.bus) v(xdut.padi) v(pads)
* The figure is a settled current, and the sources' edges are breakpoints, so a
* 200 ns step limit is enough.
tran 10n 1120u 0 200n
let follow = v(xdut.padi) - v(xdut.bus)
let drop0 = v(node0) - v(in0)
let drop1 = v(node1) - v(in1)
let drop2 = v(node2) - v(in2)
let drop3 = v(node3) - v(in3)

let vdda_first = v(vdda)[0]
set vdda_level = "$&vdda_first"
set worst = 0
set worst_at = none
set failed = 0

* Each state is measured over 4 us before its end, and again over the last 1 us of
* that window to show that it has settled. Controls and inputs move only at the
* state boundaries.
let state = 0
while state < 56
  let selection = floor(state / 4)
  let lead = 0
  if state ge 20
    let selection = 5 + floor((state - 20) / 6)
    let lead = (state - 20 - 6 * floor((state - 20) / 6)) lt 2
  end
  * the input that the buffer reads and the one that bus B joins, -1 for none
  let read = (selection lt 4) * selection - (selection eq 4) + (selection eq 5) + 2 * (selection eq 6)
  let read = read + 3 * (selection eq 9) + (selection eq 10)
  let joined = -(selection lt 5) + (selection eq 6) + 2 * (selection eq 7) + 3 * (selection eq 8)
  let joined = joined + 3 * (selection eq 9) + (selection eq 10)
  let pattern = state - 4 * floor(state / 4)
  let start = state * 20u
  let from = start + 15.9u
  let late = start + 18.9u
  let to = start + 19.9u
  set selection = "$&selection"
  set pattern = "$&pattern"
  if lead eq 0

  * controls in the window: the selected gate up, the rest down, buffer as asked
  meas tran gate0 min v(xdut.on0) from=$&from to=$&to
  meas tran gate1 min v(xdut.on1) from=$&from to=$&to
  meas tran gate2 min v(xdut.on2) from=$&from to=$&to
  meas tran gate3 min v(xdut.on3) from=$&from to=$&to
  meas tran open0 max v(xdut.on0) from=$&from to=$&to
  meas tran open1 max v(xdut.on1) from=$&from to=$&to
  meas tran open2 max v(xdut.on2) from=$&from to=$&to
  meas tran open3 max v(xdut.on3) from=$&from to=$&to
  meas tran bypass_gate max v(xdut.bypon) from=$&from to=$&to
  meas tran gateb0 min v(xdut.son0) from=$&from to=$&to
  meas tran gateb1 min v(xdut.son1) from=$&from to=$&to
  meas tran gateb2 min v(xdut.son2) from=$&from to=$&to
  meas tran gateb3 min v(xdut.son3) from=$&from to=$&to
  meas tran openb0 max v(xdut.son0) from=$&from to=$&to
  meas tran openb1 max v(xdut.son1) from=$&from to=$&to
  meas tran openb2 max v(xdut.son2) from=$&from to=$&to
  meas tran openb3 max v(xdut.son3) from=$&from to=$&to
  meas tran path_low min v(xdut.pon) from=$&from to=$&to
  meas tran path_high max v(xdut.pon) from=$&from to=$&to
  meas tran pads_level avg v(pads) from=$&from to=$&to
  meas tran buffer_low min v(xdut.bufon) from=$&from to=$&to
  meas tran buffer_high max v(xdut.bufon) from=$&from to=$&to
  let high = 0.9 * $vdda_level
  let low = 0.1 * $vdda_level
  let wanted = (bypass_gate lt low)
  if read ge 0
    let wanted = wanted * (buffer_low gt high)
  else
    let wanted = wanted * (buffer_high lt low)
  end
  if joined ge 0
    let wanted = wanted * (path_low gt high)
  else
    let wanted = wanted * (path_high lt low)
  end
  let wanted = wanted * ((gate0 gt high) eq (read eq 0)) * ((open0 lt low) eq (read ne 0))
  let wanted = wanted * ((gate1 gt high) eq (read eq 1)) * ((open1 lt low) eq (read ne 1))
  let wanted = wanted * ((gate2 gt high) eq (read eq 2)) * ((open2 lt low) eq (read ne 2))
  let wanted = wanted * ((gate3 gt high) eq (read eq 3)) * ((open3 lt low) eq (read ne 3))
  let wanted = wanted * ((gateb0 gt high) eq (joined eq 0)) * ((openb0 lt low) eq (joined ne 0))
  let wanted = wanted * ((gateb1 gt high) eq (joined eq 1)) * ((openb1 lt low) eq (joined ne 1))
  let wanted = wanted * ((gateb2 gt high) eq (joined eq 2)) * ((openb2 lt low) eq (joined ne 2))
  let wanted = wanted * ((gateb3 gt high) eq (joined eq 3)) * ((openb3 lt low) eq (joined ne 3))
  if wanted eq 0
    echo "leakage: state $&state has the wrong controls"
    set failed = 1
  end

  * the buffer must hold PADI on BUS in a read of IN0 to IN2
  if (read ge 0) * (read lt 3)
    meas tran follow_error max follow from=$&from to=$&to
    meas tran follow_low min follow from=$&from to=$&to
    let follow_mv = max(abs(follow_error), abs(follow_low)) * 1000
    if follow_mv gt 20
      echo "leakage: state $&state, PADI is $&follow_mv mV off BUS"
      set failed = 1
    end
  end

  * current into each input
  foreach input 0 1 2 3
    meas tran drop avg drop$input from=$&from to=$&to
    meas tran drop_late avg drop$input from=$&late to=$&to
    let current = abs(drop) / 10k * 1e9
    let current_late = abs(drop_late) / 10k * 1e9
    if abs(current - current_late) gt 0.05 + 0.05 * current
      echo "leakage: state $&state, IN$input still drifts ($&current nA over 4 us, $&current_late nA over 1 us)"
      set failed = 1
    end
    echo "leakage: selection $selection, pattern $pattern, input $input, $&current nA"
    if current gt $worst
      set worst = "$&current"
      set worst_at = "input $input, selection $selection, pattern $pattern"
    end
  end
  * a voltmeter of 100 Mohm on PADS would draw this from the joined input
  if joined ge 0
    let voltmeter_na = pads_level / 100meg * 1e9
    echo "leakage: selection $selection, pattern $pattern, voltmeter on PADS would add $&voltmeter_na nA"
  end
  end
  let state = state + 1
end

let vccd_first = v(vccd)[0]
set vccd_level = "$&vccd_first"

* Bypass states, from operating points with the pins held
* Each input is bypassed with the nodes at their levels, with IN0 to IN2 at VDDA
* and with them at VSS, alone and with bus B joined to it for a Kelvin read. One
* more case bypasses IN1 at VDDA with IN3 there too and IN0 and IN2 at 0.2 V. PAD
* carries no meter, and the script prints what the tester's 1 Mohm would add.
alter rload = 1e15
* Pattern 3 runs for IN1 alone, without bus B.
foreach kelvin 0 1
foreach pattern 0 1 2 3
foreach bypassed 0 1 2 3
if ($pattern ne 3) + ($bypassed eq 1) * ($kelvin eq 0)
  if $pattern eq 0
    compose level values 1.2 0.9 0.5 $vccd_level
    set levels = "the nodes' levels"
  end
  if $pattern eq 1
    compose level values $vdda_level $vdda_level $vdda_level $vccd_level
    set levels = "IN0 to IN2 at VDDA"
  end
  if $pattern eq 2
    compose level values 0 0 0 $vccd_level
    set levels = "IN0 to IN2 at VSS"
  end
  if $pattern eq 3
    compose level values 0.2 $vdda_level 0.2 $vdda_level
    set levels = "IN1 and IN3 at VDDA, IN0 and IN2 at 0.2 V"
  end
  foreach input 0 1 2 3
    let node_level = level[$input]
    alter vn$input dc = $&node_level
    alter vsel$input dc = 0
    alter vselb$input dc = 0
  end
  alter vsel$bypassed dc = $vccd_level
  alter vbyp dc = $vccd_level
  alter vbuf dc = 0
  alter vpathb dc = 0
  if $kelvin eq 1
    alter vselb$bypassed dc = $vccd_level
    alter vpathb dc = $vccd_level
    set state = "bypass of IN$bypassed with bus B joined, $levels"
  else
    set state = "bypass of IN$bypassed, $levels"
  end
  op

  * the bypassed channel and the bypass closed, the rest open, buffer off
  * (high and low are set again, because op makes a new plot without them)
  let high = 0.9 * $vdda_level
  let low = 0.1 * $vdda_level
  let wanted = (v(xdut.bypon) gt high) * (v(xdut.bufon) lt low)
  let wanted = wanted * ((v(xdut.pon) gt high) eq $kelvin) * ((v(xdut.pon) lt low) eq (1 - $kelvin))
  foreach input 0 1 2 3
    let joined = $kelvin * ($bypassed eq $input)
    let wanted = wanted * ((v(xdut.on$input) gt high) eq ($bypassed eq $input))
    let wanted = wanted * ((v(xdut.on$input) lt low) eq ($bypassed ne $input))
    let wanted = wanted * ((v(xdut.son$input) gt high) eq joined) * ((v(xdut.son$input) lt low) eq (1 - joined))
  end
  if wanted eq 0
    echo "leakage: $state has the wrong controls"
    set failed = 1
  end

  foreach input 0 1 2 3
    let current = abs(v(node$input) - v(in$input)) / 10k * 1e9
    echo "leakage: $state, input $input, $&current nA"
    if current gt $worst
      set worst = "$&current"
      set worst_at = "input $input, $state"
    end
  end
  let meter_na = v(tester) / 1meg * 1e9
  echo "leakage: $state, a 1 Mohm meter on PAD would add $&meter_na nA"
  if $kelvin eq 1
    let voltmeter_na = v(pads) / 100meg * 1e9
    echo "leakage: $state, a voltmeter on PADS would add $&voltmeter_na nA"
  end
end
end
end
end

if $failed eq 0
  echo "leakage: worst at $worst_at (selection 4 is the disabled port, 5 to 10 have bus B joined)"
  echo "leak_na = $worst"
else
  echo "leak_na = nan"
end
.endc
.end
