#!/bin/sh
# bectap offset_schematic: the offset bench on the buffer's and the bank's schematics
set -eu

root=$(pwd)
deck="$SIGNOFF_DIR/offset_schematic.sp"
log="$SIGNOFF_DIR/offset_schematic.log"

# The netlist holds only the cells that the configuration names for this bench,
# so the bank's schematic is added here when it is not among them.
bias=""
if ! grep -qi '^\.subckt  *bectap_bias ' "$SIGNOFF_NETLIST"; then
  bias="$root/spice/bectap_bias.spice"
fi

# Deck: the offset bench with the corner's header and these netlists
{
  echo "* bectap offset_schematic: buffer and bias bank schematics in unity gain"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  if [ -n "$bias" ]; then
    echo ".include $bias"
  fi
  sed -e '1d' -e '/^\.include /d' "$root/benches/offset.sp"
} > "$deck"

cd "$SIGNOFF_DIR"
if ! ngspice -b "$deck" > "$log" 2>&1; then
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
echo "$figure"
