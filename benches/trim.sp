* bectap trim: code search at 27 C, then the trimmed offset and the code sweep at the run's temperature

.include ../spice/bectap.spice

* Supply, reference and enable
VDDA vdda 0 {vdd}
IREF vdda iref 5u
VEN en 0 {vdd}
VENB enb 0 0

* Input at mid range through the source resistance
VIN node 0 0.7
RIN node bus 10k

* Trim lines at VDDA level, set by the search below
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 0
VT6 t6 0 0
VTB0 tb0 0 {vdd}
VTB1 tb1 0 {vdd}
VTB2 tb2 0 {vdd}
VTB3 tb3 0 {vdd}
VTB4 tb4 0 {vdd}
VTB5 tb5 0 {vdd}
VTB6 tb6 0 {vdd}

* Buffer and bank, wired as in the top level
XBIAS iref vbp en enb vdda 0 bectap_bias
XBUF bus padi padi vbp en enb 0 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdda 0 bectap_buffer

* Tester's 1 Mohm, the only DC load on PADI
RLOAD padi 0 1meg

.csparam vmax = {vdd}
.csparam sampled = {MC_MM_SWITCH}

.control
save v(vdda) v(padi) v(bus) v(vbp) i(VDDA)
set run_temp = $temp
let failed = 0

* Work list: state 0 is the untrimmed buffer with both sign switches open, 1 and 2
* the zero codes, 3 to 8 the search's bits from the MSB down, 9 and 10 the search's
* neighbours, 11 the found code at the run's temperature, and 12 to 137 the sweep
* of the 126 nonzero codes from -63 to +63.
let state = 0
let last_state = 137

* A mismatch sample is used only for the search and the trimmed offset, so it
* stops before the sweep, which takes nine tenths of a run.
if sampled ne 0
  let last_state = 11
end
let found = 0
let os_untrimmed = 0
let os_plus_zero = 0
let os_minus_zero = 0
let os_found = 0
let os_left = 0
let os_right = 0
let os_sign = 0
let os_trimmed = 0
let best = 0
let sweep = vector(127)
option temp = 27

while state le last_state
  * the signed code of this state, and whether the sign switches are split
  let split = 0
  if state eq 0
    let code = 0
    let split = 1
  end
  if (state eq 1) | (state eq 2)
    let code = 0
  end
  if (state ge 3) & (state le 8)
    let weight = 2 ^ (8 - state)
    let code = found + os_sign * weight
  end
  if state eq 9
    let code = found - 1
  end
  if state eq 10
    let code = found + 1
  end
  if state eq 11
    let code = found
    option temp = $run_temp
  end
  if state ge 12
    let code = state - 75
    if code ge 0
      let code = code + 1
    end
  end
  if abs(code) gt 63
    let code = 63 * code / abs(code)
  end

  * trim lines of the code
  let magnitude = abs(code)
  let negative = (code lt 0)
  if (state eq 2)
    let negative = 1
  end
  let high = vmax
  let bit0 = magnitude - 2 * floor(magnitude / 2)
  let bit1 = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  let bit2 = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  let bit3 = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  let bit4 = floor(magnitude / 16) - 2 * floor(magnitude / 32)
  let bit5 = floor(magnitude / 32) - 2 * floor(magnitude / 64)
  let level = bit0 * high
  alter vt0 dc = $&level
  let level = (1 - bit0) * high
  alter vtb0 dc = $&level
  let level = bit1 * high
  alter vt1 dc = $&level
  let level = (1 - bit1) * high
  alter vtb1 dc = $&level
  let level = bit2 * high
  alter vt2 dc = $&level
  let level = (1 - bit2) * high
  alter vtb2 dc = $&level
  let level = bit3 * high
  alter vt3 dc = $&level
  let level = (1 - bit3) * high
  alter vtb3 dc = $&level
  let level = bit4 * high
  alter vt4 dc = $&level
  let level = (1 - bit4) * high
  alter vtb4 dc = $&level
  let level = bit5 * high
  alter vt5 dc = $&level
  let level = (1 - bit5) * high
  alter vtb5 dc = $&level
  let level = negative * high * (1 - split)
  alter vt6 dc = $&level
  let level = (1 - negative) * high * (1 - split)
  alter vtb6 dc = $&level

  op

  * a collapsed bias or a railed output is no offset
  let vbp_drop = v(vdda) - v(vbp)
  let idd_ua = -i(VDDA) * 1e6
  let biased = (vbp_drop ge 0.5) * (idd_ua ge 20) * (abs(v(padi) - v(bus)) le 0.1)
  if biased eq 0
    echo "trim: buffer not biased at state $&state, code $&code"
    let failed = 1
  end
  let os = (v(padi) - v(bus)) * 1000

  * search from the sign down, keeping a bit while the offset keeps its sign
  if state eq 0
    let os_untrimmed = os
  end
  if state eq 1
    let os_plus_zero = os
    let os_found = os
    let os_sign = -1 + 2 * (os lt 0)
  end
  if state eq 2
    let os_minus_zero = os
  end
  if (state ge 3) & (state le 8)
    if os * os_sign lt 0
      let found = code
      let os_found = os
    end
  end
  if state eq 9
    let os_left = os
  end
  if state eq 10
    let os_right = os
    let best = found
    if abs(os_left) lt abs(os_found)
      let best = found - 1
      let os_found = os_left
    end
    if abs(os_right) lt abs(os_found)
      let best = found + 1
      let os_found = os_right
    end
    let found = best
  end
  if state eq 11
    let os_trimmed = os
  end
  if state ge 12
    let sweep[code + 63] = os
  end
  let state = state + 1
end

* the sweep's level at code 0 is the positive zero, taken at the run's temperature
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vtb0 dc = $&vmax
alter vtb1 dc = $&vmax
alter vtb2 dc = $&vmax
alter vtb3 dc = $&vmax
alter vtb4 dc = $&vmax
alter vtb5 dc = $&vmax
alter vtb6 dc = $&vmax
op
let sweep[63] = (v(padi) - v(bus)) * 1000

if failed > 0
  echo "residual_mv = nan"
  echo "trimmed_mv = nan"
  echo "step_mv = nan"
  echo "range_mv = nan"
  echo "worst_step_lsb = nan"
  echo "zero_error_mv = nan"
else
  let zero_plus = abs(os_plus_zero - os_untrimmed)
  let zero_minus = abs(os_minus_zero - os_untrimmed)
  let zero_error_mv = (zero_plus + zero_minus + abs(zero_plus - zero_minus)) / 2
  let residual_mv = abs(os_found)
  let untrimmed_here_mv = sweep[63]
  echo "untrimmed_mv = $&os_untrimmed"
  echo "untrimmed_here_mv = $&untrimmed_here_mv"
  echo "code = $&found"
  echo "residual_mv = $&residual_mv"
  echo "trimmed_mv = $&os_trimmed"
  echo "zero_error_mv = $&zero_error_mv"

  * figures of the sweep
  if sampled eq 0
    let step_mv = (sweep[126] - sweep[0]) / 126
    let range_plus = sweep[126] - sweep[63]
    let range_minus = sweep[63] - sweep[0]
    let range_mv = (range_plus + range_minus - abs(range_plus - range_minus)) / 2
    let steps = (sweep[1,126] - sweep[0,125]) / step_mv
    let worst_step_lsb = 1
    let index = 0
    while index lt 126
      if abs(steps[index] - 1) gt abs(worst_step_lsb - 1)
        let worst_step_lsb = steps[index]
      end
      let index = index + 1
    end
    echo "step_mv = $&step_mv"
    echo "range_plus_mv = $&range_plus"
    echo "range_minus_mv = $&range_minus"
    echo "range_mv = $&range_mv"
    echo "worst_step_lsb = $&worst_step_lsb"
  end
end
.endc
.end
