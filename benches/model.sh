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
for name in buffer_slew_up buffer_slew_down buffer_unity_hz bus_farad on_close_tau onb_close_tau trim_step_mv; do
  grep -q "^$name " "$params" || fail "$params has no $name"
done

# Transistors: the settle bench's requests through the whole port
# The deck is the settle bench with this corner's header and cells in place of its includes.
{
  echo "* bectap model: the settle bench's requests on the transistors"
  echo ".include port.spice"
  sed -e '1d' -e '/^\.include /d' "$root/benches/settle.sp" |
    sed -e "s#^\.param t_boot=.*#&\n.include harness.spice#"
} > "$folder/transistor.sp"
sed "s#\$ROOT#$root#g" "$root/benches/lib/harness.spice" > "$folder/harness.spice"
grep -q '^\.include harness.spice' "$folder/transistor.sp" || fail "the settle deck has no t_boot line to follow"
if ! (cd "$folder" && ngspice -b transistor.sp > transistor.log 2>&1); then
  fail "ngspice failed on the transistor run, see $folder/transistor.log"
fi
grep -q '^Error' "$folder/transistor.log" && fail "ngspice reported an error, see $folder/transistor.log"
[ -s "$folder/settle.dat" ] || fail "the transistor run wrote no settle.dat"

# Model: the same requests, then the ready checks
iverilog -g2012 -Wall -o "$folder/model_bench.vvp" "$root/rtl/bectap_ctrl.sv" \
  "$root/model/bectap_model.sv" "$root/model/bectap_model_bench.sv" > "$folder/iverilog.log" 2>&1 ||
  fail "the model bench does not compile, see $folder/iverilog.log"
for sequence in settle ready; do
  if ! vvp -n "$folder/model_bench.vvp" "+bectap_params=$params" "+sequence=$sequence" \
      "+record=$folder/model_$sequence.dat" > "$folder/model_$sequence.log" 2>&1; then
    fail "the model's $sequence sequence failed, see $folder/model_$sequence.log"
  fi
  grep -q 'finish called' "$folder/model_$sequence.log" ||
    fail "the model's $sequence sequence stopped early, see $folder/model_$sequence.log"
done

# Settling of both, and the worst read at ready
python3 "$root/benches/model_compare.py" "$folder/settle.dat" "$folder/model_settle.dat" ||
  fail "the settling times could not be compared"
grep '^ready at' "$folder/model_ready.log" || true
pad=$(grep '^pad_error_mv = ' "$folder/model_ready.log" | tail -n 1)
[ -n "$pad" ] || fail "the ready sequence printed no pad error"
echo "$pad"

# Extracted parameters that a circuit change moves first
awk '
  $1 == "buffer_slew_up"   { printf "slew_up_v_us = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_slew_down" { printf "slew_down_v_us = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_unity_hz"  { printf "unity_mhz = %.4f\n", $2 * 1e-6 }
  $1 == "buffer_pole2_hz"  { printf "pole2_mhz = %.4f\n", $2 * 1e-6 }
  $1 == "trim_step_mv"     { printf "trim_step_mv = %.5f\n", $2 }
' "$params"
