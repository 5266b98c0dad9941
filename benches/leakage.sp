* bectap leakage: current into each input, selected, unselected and disabled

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
* Selections of four states each: IN0, IN1, IN2 and IN3 in a buffered read, then
* disabled. IN3 stays at the LDO rail, the corner's VCCD, throughout.
VN0 node0 0 PULSE(0.2 1.4 20u 20n 20n 19.98u 40u)
VN1 node1 0 PULSE(0.2 1.4 20u 20n 20n 39.98u 80u)
VN2 node2 0 PULSE(0.2 1.4 20u 20n 20n 39.98u 80u)
VN3 node3 0 {vccd}
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Controls: each channel opens 200 ns before the next one closes
VSEL0 sel0 0 PWL(0 0 0.2u 0 0.202u {vccd} 80u {vccd} 80.002u 0)
VSEL1 sel1 0 PWL(0 0 80.2u 0 80.202u {vccd} 160u {vccd} 160.002u 0)
VSEL2 sel2 0 PWL(0 0 160.2u 0 160.202u {vccd} 240u {vccd} 240.002u 0)
VSEL3 sel3 0 PWL(0 0 240.2u 0 240.202u {vccd} 320u {vccd} 320.002u 0)
VBYP bypass 0 0
VBUF buf_en 0 PWL(0 0 0.2u 0 0.202u {vccd} 320u {vccd} 320.002u 0)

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
save v(node0) v(node1) v(node2) v(node3) v(in0) v(in1) v(in2) v(in3) v(vdda)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon) v(xdut.bufon)
+ v(xdut.bus) v(xdut.padi)
tran 10n 400u 0 20n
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
while state < 20
  let selection = floor(state / 4)
  let pattern = state - 4 * selection
  let start = state * 20u
  let from = start + 15.9u
  let late = start + 18.9u
  let to = start + 19.9u
  set selection = "$&selection"
  set pattern = "$&pattern"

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
  meas tran buffer_low min v(xdut.bufon) from=$&from to=$&to
  meas tran buffer_high max v(xdut.bufon) from=$&from to=$&to
  let high = 0.9 * $vdda_level
  let low = 0.1 * $vdda_level
  let wanted = (bypass_gate lt low)
  if selection lt 4
    let wanted = wanted * (buffer_low gt high)
  else
    let wanted = wanted * (buffer_high lt low)
  end
  let wanted = wanted * ((gate0 gt high) eq (selection eq 0)) * ((open0 lt low) eq (selection ne 0))
  let wanted = wanted * ((gate1 gt high) eq (selection eq 1)) * ((open1 lt low) eq (selection ne 1))
  let wanted = wanted * ((gate2 gt high) eq (selection eq 2)) * ((open2 lt low) eq (selection ne 2))
  let wanted = wanted * ((gate3 gt high) eq (selection eq 3)) * ((open3 lt low) eq (selection ne 3))
  if wanted eq 0
    echo "leakage: state $&state has the wrong controls"
    set failed = 1
  end

  * the buffer must hold PADI on BUS in a read of IN0 to IN2
  if selection lt 3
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
  let state = state + 1
end

if $failed eq 0
  echo "leakage: worst at $worst_at (selection 4 is the disabled port)"
  echo "leak_na = $worst"
else
  echo "leak_na = nan"
end
.endc
.end
