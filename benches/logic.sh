#!/bin/sh
# bectap logic: the controller's self-checking testbench around the model, and its reset test
set -eu

rtl=rtl/bectap_ctrl.sv
model=model/bectap_model.sv
params="$SIGNOFF_DIR/model.params"

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$rtl" "$model" tests/bectap_ctrl_tb.sv tests/bectap_ctrl_reset_tb.sv; do
  if [ ! -s "$file" ]; then
    echo "logic: no file $file" >&2
    exit 1
  fi
done

# Model parameters from the block runs of this corner
if ! sh benches/model_params.sh "$params" > "$SIGNOFF_DIR/model_params.log" 2>&1; then
  echo "logic: model_params.sh failed, see $SIGNOFF_DIR/model_params.log" >&2
  exit 1
fi
if [ ! -s "$params" ]; then
  echo "logic: model_params.sh wrote no $params" >&2
  exit 1
fi

# Compile
compile() {
  top=$1
  shift
  if ! iverilog -g2012 -Wall -s "$top" -o "$SIGNOFF_DIR/$top.vvp" "$@" > "$SIGNOFF_DIR/$top.compile.log" 2>&1; then
    echo "logic: $top does not compile, see $SIGNOFF_DIR/$top.compile.log" >&2
    exit 1
  fi
}

compile bectap_ctrl_tb "$rtl" "$model" tests/bectap_ctrl_tb.sv
compile bectap_ctrl_reset_tb "$rtl" tests/bectap_ctrl_reset_tb.sv

# Run, one simulation at a time
run() {
  top=$1
  shift
  if ! vvp -n "$SIGNOFF_DIR/$top.vvp" "$@" > "$SIGNOFF_DIR/$top.log" 2>&1; then
    echo "logic: $top stopped with an error, see $SIGNOFF_DIR/$top.log" >&2
    exit 1
  fi
}

run bectap_ctrl_tb "+bectap_params=$params"
run bectap_ctrl_reset_tb

# Exactly one count from each log
count() {
  name=$1
  log="$SIGNOFF_DIR/$2.log"
  lines=$(grep -c "^$name = " "$log" || true)
  value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$lines" -ne 1 ] || [ -z "$value" ]; then
    echo "logic: no single line '$name = N' in $log" >&2
    exit 1
  fi
  echo "$value"
}

bench_failures=$(count failures bectap_ctrl_tb)
trim_set=$(count reset_trim_set bectap_ctrl_reset_tb)
busb_closed=$(count reset_busb_closed bectap_ctrl_reset_tb)
unknowns=$(count reset_unknowns bectap_ctrl_reset_tb)

# A code passed or a bus B switch closed while locked is a failed check of the reset
# test, counted with the bench's.
log="$SIGNOFF_DIR/bectap_ctrl_tb.log"
grep '^FAIL ' "$log" | head -n 20 | sed 's/^/logic: /'
grep -E '^(random seed|directed cases|pad checks|trim|bus B:) ' "$log" | sed 's/^/logic: /'
grep -E '^(trim|selb) .* locked or in reset$' "$SIGNOFF_DIR/bectap_ctrl_reset_tb.log" | head -n 5 |
  sed 's/^/logic: reset test: /'
echo "logic: bench failures $bench_failures, trim codes passed while locked $trim_set," \
  "bus B switches closed while locked $busb_closed" >&2
echo "failures = $((bench_failures + trim_set + busb_closed))"
echo "reset_unknowns = $unknowns"
