#!/bin/sh
# bectap offset_schematic: the offset bench on the buffer's, the core's and the bank's schematics
set -eu

root=$(pwd)
spice="${BECTAP_SPICE:-$root/spice}"
deck="$SIGNOFF_DIR/offset_schematic.sp"
log="$SIGNOFF_DIR/offset_schematic.log"

# The buffer's, its trim's and the core's schematic files, by name
# The core never comes from $SIGNOFF_NETLIST, which holds its extraction once it
# is drawn. The netlist brings only the bank, the one cell that this bench lists.
for block in bectap_buffer bectap_trim bectap_buffer_core; do
  if [ ! -s "$spice/$block.spice" ]; then
    echo "offset_schematic: no schematic $spice/$block.spice" >&2
    exit 1
  fi
done
if ! grep -qi '^\.subckt  *bectap_bias ' "$SIGNOFF_NETLIST"; then
  echo "offset_schematic: $SIGNOFF_NETLIST holds no bectap_bias" >&2
  exit 1
fi
if grep -qi '^\.subckt  *bectap_buffer\(_core\)\{0,1\} ' "$SIGNOFF_NETLIST"; then
  echo "offset_schematic: $SIGNOFF_NETLIST holds a buffer or a core, which must come from the schematics" >&2
  exit 1
fi

# The core's devices, for the log
core="$spice/bectap_buffer_core.spice"
core_devices=$(sed -n '/^\.subckt  *bectap_buffer_core /,/^\.ends/p' "$core" | grep '^[A-Za-z]' || true)
devices=$(printf '%s' "$core_devices" | grep -c . || true)
if [ "$devices" -eq 0 ]; then
  echo "offset_schematic: $core holds no devices of bectap_buffer_core" >&2
  exit 1
fi

# Deck: the offset bench with the corner's header, the bank and the three schematics
{
  echo "* bectap offset_schematic: buffer, trim, core and bias bank schematics in unity gain"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  for block in bectap_buffer bectap_trim bectap_buffer_core; do
    echo ".include $spice/$block.spice"
  done
  sed -e '1d' -e '/^\.include /d' "$root/benches/offset.sp"
} > "$deck"

cd "$SIGNOFF_DIR"
{
  echo "offset_schematic: core from $core, $devices devices"
  printf '%s\n' "$core_devices"
} > "$log"
if ! ngspice -b "$deck" >> "$log" 2>&1; then
  echo "offset_schematic: ngspice failed, see $log" >&2
  exit 1
fi
if grep -q '^Error' "$log"; then
  echo "offset_schematic: ngspice reported an error, see $log" >&2
  exit 1
fi

figure=$(grep '^offset_mv = ' "$log" | tail -n 1)
if [ -z "$figure" ]; then
  echo "offset_schematic: no offset in $log" >&2
  exit 1
fi
echo "offset_schematic: core from $core, $devices devices"
echo "$figure"
