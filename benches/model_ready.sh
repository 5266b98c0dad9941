#!/bin/sh
# bectap model_ready: block runs, then the model alone, checked at every rise of ready
set -eu

root=$(pwd)
folder=$SIGNOFF_DIR
params="$folder/model.params"

fail() {
  echo "model_ready: $1" >&2
  exit 1
}

# Parameters from the block runs at this corner
if ! sh "$root/benches/model_params.sh" "$params" > "$folder/model_params.log" 2>&1; then
  cat "$folder/model_params.log" >&2
  fail "the block runs or their measurement failed"
fi

# Model: wakes, channel changes and trim changes, with the pad checked at ready
iverilog -g2012 -Wall -o "$folder/model_bench.vvp" "$root/rtl/bectap_ctrl.sv" \
  "$root/model/bectap_model.sv" "$root/model/bectap_model_bench.sv" > "$folder/iverilog.log" 2>&1 ||
  fail "the model bench does not compile, see $folder/iverilog.log"
if ! vvp -n "$folder/model_bench.vvp" "+bectap_params=$params" +sequence=ready \
    > "$folder/model_ready.log" 2>&1; then
  fail "the model's ready sequence failed, see $folder/model_ready.log"
fi
grep -q 'finish called' "$folder/model_ready.log" ||
  fail "the model's ready sequence stopped early, see $folder/model_ready.log"

grep '^ready at' "$folder/model_ready.log" || true
checks=$(sed -n 's/^ready checks = \([0-9][0-9]*\)$/\1/p' "$folder/model_ready.log")
[ -n "$checks" ] && [ "$checks" -gt 0 ] || fail "the ready sequence made no check"
pad=$(grep '^pad_error_mv = ' "$folder/model_ready.log" | tail -n 1)
[ -n "$pad" ] || fail "the ready sequence printed no pad error"
echo "$pad"
