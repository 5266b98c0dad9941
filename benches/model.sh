#!/bin/sh
# bectap model: block runs, then the model against the transistors on settling
set -eu

root=$(pwd)
folder=$SIGNOFF_DIR
params="$folder/model.params"

fail() {
  echo "model: $1" >&2
  exit 1
}

# Parameters from the block runs at this corner
if ! sh "$root/benches/model_params.sh" "$params" > "$folder/model_params.log" 2>&1; then
  cat "$folder/model_params.log" >&2
  fail "the block runs or their measurement failed"
fi
for name in buffer_slew_up buffer_slew_down buffer_unity_hz buffer_stage_on buffer_float_share bus_farad \
    on_close_tau onb_close_tau trim_step_mv; do
  grep -q "^$name " "$params" || fail "$params has no $name"
done

# Transistors: the steps of benches/model/steps.sp, with the control pins that
# make writes from the controller's answer to its requests
pins="$root/build/controls/model/steps.spice"
[ -s "$pins" ] || fail "no $pins, which make controls writes"
cp "$root/benches/lib/port.spice" "$folder/bench_port.spice"
sed "s#^\.include \.\./\.\./build/controls/model/steps\.spice\$#.include $pins#" \
  "$root/benches/model/steps.sp" > "$folder/steps.sp"
grep -q "^\.include $pins\$" "$folder/steps.sp" || fail "benches/model/steps.sp does not include its control pins"
if ! (cd "$folder" && ngspice -b steps.sp > steps.log 2>&1); then
  fail "ngspice failed on the transistor run, see $folder/steps.log"
fi
grep -q '^Error' "$folder/steps.log" && fail "ngspice reported an error, see $folder/steps.log"
[ -s "$folder/steps.dat" ] || fail "the transistor run wrote no steps.dat"

# Model: the same requests
iverilog -g2012 -Wall -o "$folder/model_bench.vvp" "$root/rtl/bectap_ctrl.sv" \
  "$root/model/bectap_model.sv" "$root/model/bectap_model_bench.sv" > "$folder/iverilog.log" 2>&1 ||
  fail "the model bench does not compile, see $folder/iverilog.log"
if ! vvp -n "$folder/model_bench.vvp" "+bectap_params=$params" +sequence=settle \
    "+record=$folder/model_settle.dat" > "$folder/model_settle.log" 2>&1; then
  fail "the model's settle sequence failed, see $folder/model_settle.log"
fi
grep -q 'finish called' "$folder/model_settle.log" ||
  fail "the model's settle sequence stopped early, see $folder/model_settle.log"

# Settling of both
python3 "$root/benches/model_compare.py" "$folder/steps.dat" "$folder/model_settle.dat" ||
  fail "the settling times could not be compared"

# Extracted parameters that a circuit change moves first
awk '
  $1 == "buffer_slew_up"     { printf "slew_up_v_us = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_slew_down"   { printf "slew_down_v_us = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_unity_hz"    { printf "unity_mhz = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_pole2_hz"    { printf "pole2_mhz = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_float_share" { printf "float_share = %.4f\n", $2 }
  $1 == "trim_step_mv"       { printf "trim_step_mv = %.5f\n", $2 }
' "$params"
