* bectap ds_flatness: spread of the bypass resistance of each channel over the node's level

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

* Trim code 0
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0

* Tester, with the bypass bench's 10 uA test current drawn from the pad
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
set failed = 0
set worst_flat = 0
set worst_flat_channel = none
set worst_low = 0
set worst_low_channel = none
set r_min = 1e9
set r_max = 0

foreach channel 0 1 2 3
  alter vsel0 dc = 0
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel$channel dc = $vccd_level
  dc vnode 0 $sweep_top 0.02

  * the path made at every point, and nothing else
  let input = v(in$channel)
  let gate = v(xdut.on$channel)
  let others = v(xdut.on0) + v(xdut.on1) + v(xdut.on2) + v(xdut.on3) - gate
  let made = (vecmin(gate) gt 0.9 * $vdda_level) * (vecmin(v(xdut.bypon)) gt 0.9 * $vdda_level)
  let made = made * (vecmax(others) lt 0.1 * $vdda_level) * (vecmax(v(xdut.bufon)) lt 0.1 * $vdda_level)
  if made eq 0
    echo "ds_flatness: the controls of channel $channel are not in the bypass state"
    set failed = 1
  end

  * pad-to-node resistance, as the bypass bench takes it
  let current = (v(node) - input) / 10k
  let resistance = (input - v(pad)) / current

  * locked range, 0.3 V to VDDA - 0.3 V
  let inside = (input ge 0.3) * (input le $vdda_level - 0.3)
  let count = mean(inside) * length(inside)
  let top = vecmax(resistance * inside)
  let bottom = vecmin(resistance * inside + 1e9 * (1 - inside))
  let flat = top - bottom
  if count lt 100
    echo "ds_flatness: channel $channel covered only $&count points of the locked range"
    set failed = 1
  end

  * node range of the inputs, 0 to 1.8 V
  let inside_low = (input ge 0) * (input le 1.8)
  let count_low = mean(inside_low) * length(inside_low)
  let top_low = vecmax(resistance * inside_low)
  let bottom_low = vecmin(resistance * inside_low + 1e9 * (1 - inside_low))
  let flat_low = top_low - bottom_low
  if count_low lt 60
    echo "ds_flatness: channel $channel covered only $&count_low points of 0 to 1.8 V"
    set failed = 1
  end

  echo "ds_flatness: channel $channel from $&bottom to $&top ohm over the locked range, $&bottom_low to $&top_low ohm over 0 to 1.8 V"
  if flat gt $worst_flat
    set worst_flat = "$&flat"
    set worst_flat_channel = $channel
  end
  if flat_low gt $worst_low
    set worst_low = "$&flat_low"
    set worst_low_channel = $channel
  end
  if bottom lt $r_min
    set r_min = "$&bottom"
  end
  if top gt $r_max
    set r_max = "$&top"
  end
end

if $failed eq 0
  echo "ds_flatness: widest spread on channel $worst_flat_channel, and on channel $worst_low_channel over 0 to 1.8 V"
  echo "flatness_ohm = $worst_flat"
  echo "flatness_low_ohm = $worst_low"
  echo "r_min_ohm = $r_min"
  echo "r_max_ohm = $r_max"
else
  echo "flatness_ohm = nan"
  quit 1
end
.endc
.end
