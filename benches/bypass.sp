* bectap bypass: pad-to-node resistance of each channel over 0.3 V to VDDA - 0.3 V

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes, all four at the swept level through the source resistance
VNODE node 0 0.3
RIN0 node in0 10k
RIN1 node in1 10k
RIN2 node in2 10k
RIN3 node in3 10k

* Controls: bypass, buffer off, one channel selected at a time by the script
* IN0 is selected for the first operating point, so that the test current has a path.
VSEL0 sel0 0 {vccd}
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VBYP bypass 0 {vccd}
VBUF buf_en 0 0

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 bypass buf_en
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

* Bus B open
VSELB0 selb0 0 0
VSELB1 selb1 0 0
VSELB2 selb2 0 0
VSELB3 selb3 0 0
VPATHB pathb 0 0

* Trim code 0, the untrimmed buffer
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0

* Tester, with a 10 uA test current drawn from the pad
* The resistance is taken as the drop from node to pad over the current through
* the source resistor, so the tester's own 1 Mohm needs no correction.
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg

* Tester's voltmeter on PADS: 100 ohm, 20 pF and 100 Mohm
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg
ITEST pad 0 10u

.control
save v(node) v(in0) v(in1) v(in2) v(in3) v(pad) v(vdda) v(vccd)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon) v(xdut.bufon)

* Each analysis opens a plot of its own, so results cross between them as variables.
op
let sweep_top = v(vdda) - 0.1
set vdda_level = "$&v(vdda)"
set vccd_level = "$&v(vccd)"
set sweep_top = "$&sweep_top"
set worst = 0
set worst_channel = none
set worst_level = 0
set failed = 0

* The four channels are one cell, so their peaks lie at one level. A 50 mV sweep of
* channel 0 over the range finds it, and each channel is then measured in 5 mV
* steps over 60 mV either side. A peak at the edge of its window fails.
set peak_node = -1
foreach channel 0 0 1 2 3
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$channel dc = $vccd_level
  if $peak_node lt 0
    dc vnode 0.3 $sweep_top 0.05
  else
    let fine_from = max($peak_node - 0.06, 0.3)
    let fine_to = min($peak_node + 0.06, $sweep_top)
    set fine_from = "$&fine_from"
    set fine_to = "$&fine_to"
    dc vnode $fine_from $fine_to 0.005
  end

  * the selected input, its gate and the other gates
  let input = v(in$channel)
  let gate = v(xdut.on$channel)
  let others = v(xdut.on0) + v(xdut.on1) + v(xdut.on2) + v(xdut.on3) - gate

  * every point must have the path made and nothing else
  let made = (vecmin(gate) gt 0.9 * $vdda_level) * (vecmin(v(xdut.bypon)) gt 0.9 * $vdda_level)
  let made = made * (vecmax(others) lt 0.1 * $vdda_level) * (vecmax(v(xdut.bufon)) lt 0.1 * $vdda_level)
  if made eq 0
    echo "bypass: the controls of channel $channel are not in the bypass state"
    set failed = 1
  end

  * resistance over the range
  let current = (v(node) - input) / 10k
  let resistance = (input - v(pad)) / current
  let inside = (input ge 0.3) * (input le $vdda_level - 0.3)
  let masked = resistance * inside
  let pass_worst = vecmax(masked)
  let points = length(input)
  let index = 0
  let at = -1
  while index < points
    if masked[index] eq pass_worst
      let at = index
    end
    let index = index + 1
  end
  let pass_level = input[at]
  let pass_node = v(node)[at]
  if $peak_node lt 0
    let count = mean(inside) * points
    if count lt 40
      echo "bypass: the sweep covered only $&count points of the range"
      set failed = 1
    end
    * The coarse steps leave the solution a little short of convergence, so the
    * coarse pass only finds the peak and the fine one measures it.
    set peak_node = "$&pass_node"
  else
    * a peak on the window's edge lies outside it, unless the range ends there
    let edge = ((at eq 0) * (pass_node gt 0.3 + 1m)) + ((at eq points - 1) * (pass_node lt $sweep_top - 1m))
    if edge gt 0
      echo "bypass: channel $channel peaks at the edge of its window, at $&pass_level V"
      set failed = 1
    end
    let channel_kohm = pass_worst / 1000
    echo "bypass: channel $channel worst $&channel_kohm kohm at $&pass_level V"
    if pass_worst gt $worst
      set worst = "$&pass_worst"
      set worst_channel = $channel
      set worst_level = "$&pass_level"
    end
  end
end

if $failed eq 0
  let r_kohm = $worst / 1000
  echo "bypass: worst of all on channel $worst_channel at $worst_level V"
  echo "r_kohm = $&r_kohm"
else
  echo "r_kohm = nan"
end
.endc
.end
