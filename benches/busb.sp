* bectap busb: bus B's path resistance, the Kelvin read of a bypassed input, and a read beside a force on PADS

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes through the source resistance
VN0 node0 0 0.3
VN1 node1 0 0.3
VN2 node2 0 0.3
VN3 node3 0 0.3
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Controls, set by the script for each case
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VBYP bypass 0 0
VBUF buf_en 0 0
VSELB0 selb0 0 0
VSELB1 selb1 0 0
VSELB2 selb2 0 0
VSELB3 selb3 0 0
VPATHB pathb 0 {vccd}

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

* Tester on PAD, with a force behind a relay that the script closes
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg
VFORCE force 0 0
RFORCE force tester 1e12

* Tester on PADS: the voltmeter, a force behind its relay, and a 10 uA test current
* that the script turns on for the resistance
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg
VFORCES forces 0 0
RFORCES forces testers 1e12
ITEST pads 0 0

.control
save v(node0) v(node1) v(node2) v(node3) v(in0) v(in1) v(in2) v(in3)
+ v(pads) v(testers) v(tester) v(vdda) v(vccd)
+ v(xdut.son0) v(xdut.son1) v(xdut.son2) v(xdut.son3) v(xdut.pon)
+ v(xdut.son0b) v(xdut.son1b) v(xdut.son2b) v(xdut.son3b) v(xdut.ponb)
+ v(xdut.on0) v(xdut.on1) v(xdut.on2) v(xdut.on3) v(xdut.bypon) v(xdut.bufon)

op
let sweep_top = v(vdda) - 0.1
set vdda_level = "$&v(vdda)"
set vccd_level = "$&v(vccd)"
set sweep_top = "$&sweep_top"
set failed = 0

* Path resistance, PADS to the joined input, bus A open
* The four channels are one cell on one bus, so their peaks lie at one level. A
* 100 mV sweep of channel 0 finds it to within a step, and each channel is then
* measured in 10 mV steps over 100 mV either side. A peak at the edge of its window
* fails.
alter itest dc = 10u
set worst = 0
set worst_channel = none
set worst_level = 0
set peak_node = -1
foreach channel 0 0 1 2 3
  foreach other 0 1 2 3
    alter vselb$other dc = 0
  end
  alter vselb$channel dc = $vccd_level
  if $peak_node lt 0
    dc vn$channel 0.3 $sweep_top 0.1
  else
    let fine_from = max($peak_node - 0.1, 0.3)
    let fine_to = min($peak_node + 0.1, $sweep_top)
    set fine_from = "$&fine_from"
    set fine_to = "$&fine_to"
    dc vn$channel $fine_from $fine_to 0.01
  end

  let input = v(in$channel)
  let gate = v(xdut.son$channel)
  let gate_bar = v(xdut.son{$channel}b)
  let others = v(xdut.son0) + v(xdut.son1) + v(xdut.son2) + v(xdut.son3) - gate
  let bus_a = v(xdut.on0) + v(xdut.on1) + v(xdut.on2) + v(xdut.on3) + v(xdut.bypon)
  let made = (vecmin(gate) gt 0.9 * $vdda_level) * (vecmax(gate_bar) lt 0.1 * $vdda_level)
  let made = made * (vecmin(v(xdut.pon)) gt 0.9 * $vdda_level) * (vecmax(v(xdut.ponb)) lt 0.1 * $vdda_level)
  let made = made * (vecmax(others) lt 0.1 * $vdda_level) * (vecmax(bus_a) lt 0.1 * $vdda_level)
  if made eq 0
    echo "busb: the controls of channel $channel are not in the state of a bus B path"
    set failed = 1
  end

  let current = (v(node$channel) - input) / 10k
  let resistance = (input - v(pads)) / current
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
  let pass_node = v(node$channel)[at]
  if $peak_node lt 0
    if mean(inside) * points lt 20
      echo "busb: the sweep covered only $&points points of the range"
      set failed = 1
    end
    set peak_node = "$&pass_node"
  else
    * a peak on the window's edge lies outside it, unless the range ends there
    let edge = ((at eq 0) * (pass_node gt 0.3 + 1m)) + ((at eq points - 1) * (pass_node lt $sweep_top - 1m))
    if edge gt 0
      echo "busb: channel $channel peaks at the edge of its window, at $&pass_level V"
      set failed = 1
    end
    let channel_kohm = pass_worst / 1000
    echo "busb: path to channel $channel worst $&channel_kohm kohm at $&pass_level V"
    if pass_worst gt $worst
      set worst = "$&pass_worst"
      set worst_channel = $channel
      set worst_level = "$&pass_level"
    end
  end
  alter vn$channel dc = 0.3
end
alter itest dc = 0
foreach other 0 1 2 3
  alter vselb$other dc = 0
end

* Kelvin read: bus A bypasses a channel and PAD forces its input 0.1 V above the
* source, while bus B joins the same input to PADS
alter vbyp dc = $vccd_level
alter rforce = 1
set kelvin = 0
set kelvin_at = none
foreach channel 0 1 2 3
  alter vsel$channel dc = $vccd_level
  alter vselb$channel dc = $vccd_level
  * -1 stands for VDDA - 0.4 V, so that the forced input ends 0.3 V below VDDA
  foreach level 0.2 1.2 -1
    if $level lt 0
      let source = $vdda_level - 0.4
    else
      let source = $level
    end
    let force = source + 0.1
    set source = "$&source"
    set force = "$&force"
    alter vn$channel dc = $source
    alter vforce dc = $force
    op
    let lifted = v(in$channel) - v(node$channel)
    let error = v(testers) - v(in$channel)
    let made = (v(xdut.son$channel) gt 0.9 * $vdda_level) * (v(xdut.bypon) gt 0.9 * $vdda_level)
    let made = made * (v(xdut.on$channel) gt 0.9 * $vdda_level) * (lifted gt 0.05)
    if made eq 0
      echo "busb: the Kelvin case of channel $channel at $source V is not a forced bypass"
      set failed = 1
    end
    let error_uv = error * 1e6
    let lifted_mv = lifted * 1e3
    echo "busb: Kelvin on channel $channel, source $source V, input lifted $&lifted_mv mV, PADS off it by $&error_uv uV"
    if abs(error) gt $kelvin
      let worst_error = abs(error)
      set kelvin = "$&worst_error"
      set kelvin_at = "channel $channel at $source V"
    end
  end
  alter vn$channel dc = 0.3
  alter vsel$channel dc = 0
  alter vselb$channel dc = 0
end
alter vbyp dc = 0
alter rforce = 1e12

* Cross-talk: a buffered read of one input while PADS forces another, from either
* end of the range
alter vbuf dc = $vccd_level
alter rforces = 1
set crosstalk = 0
set crosstalk_at = none
foreach case 0 1 2 3 4 5
  * read channel, its level, forced channel
  if $case eq 0
    set read = 1
    set read_level = 0.9
    set forced = 3
  end
  if $case eq 1
    set read = 0
    set read_level = 0.2
    set forced = 2
  end
  if $case eq 2
    set read = 0
    set read_level = 1.4
    set forced = 3
  end
  if $case eq 3
    set read = 2
    set read_level = 0.6
    set forced = 1
  end
  if $case eq 4
    set read = 3
    set read_level = 1.4
    set forced = 0
  end
  if $case eq 5
    set read = 1
    set read_level = 1.4
    set forced = 2
  end
  * -1 stands for VDDA - 0.3 V
  foreach force_level 0.3 -1
    if $force_level lt 0
      let force = $vdda_level - 0.3
    else
      let force = $force_level
    end
    set force = "$&force"
    alter vsel$read dc = $vccd_level
    alter vn$read dc = $read_level
    alter vselb$forced dc = $vccd_level
    alter vn$forced dc = 1.0
    alter vforces dc = $force
    op
    let error = v(tester) - v(node$read)
    let made = (v(xdut.on$read) gt 0.9 * $vdda_level) * (v(xdut.bufon) gt 0.9 * $vdda_level)
    let made = made * (v(xdut.son$forced) gt 0.9 * $vdda_level) * (abs(v(testers) - $force) lt 0.01)
    if made eq 0
      echo "busb: the cross-talk case $case is not a read beside a force on PADS"
      set failed = 1
    end
    let error_mv = error * 1e3
    let moved_mv = (v(in$forced) - 1.0) * 1e3
    echo "busb: read of channel $read at $read_level V with PADS forcing channel $forced to $force V (moved $&moved_mv mV): error $&error_mv mV"
    if abs(error) gt $crosstalk
      let worst_error = abs(error)
      set crosstalk = "$&worst_error"
      set crosstalk_at = "case $case, force $force V"
    end
    alter vsel$read dc = 0
    alter vselb$forced dc = 0
    alter vn$read dc = 0.3
    alter vn$forced dc = 0.3
  end
end

if $failed eq 0
  let r_kohm = $worst / 1000
  let kelvin_mv = $kelvin * 1e3
  let crosstalk_mv = $crosstalk * 1e3
  echo "busb: worst path on channel $worst_channel at $worst_level V, Kelvin at $kelvin_at, cross-talk at $crosstalk_at"
  echo "r_kohm = $&r_kohm"
  echo "kelvin_mv = $&kelvin_mv"
  echo "crosstalk_mv = $&crosstalk_mv"
else
  echo "r_kohm = nan"
  echo "kelvin_mv = nan"
  echo "crosstalk_mv = nan"
end
.endc
.end
