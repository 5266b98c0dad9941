#!/bin/sh
# Writes the include part of a command bench's deck for the whole port
# Usage: port_deck.sh FILE. The deck gets the corner's header, the leaf cells from
# $SIGNOFF_NETLIST, the standard cells that the top level adds, the buffer's parent,
# its trim and the top level bectap, in that order.
set -eu

out=$1
root=$(pwd)
spice="$root/spice"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$spice/bectap.spice" "$spice/bectap_buffer.spice" "$spice/bectap_trim.spice" "$cells"; do
  if [ ! -s "$file" ]; then
    echo "port_deck: no file $file" >&2
    exit 1
  fi
done
for block in bectap_mux bectap_buffer_core bectap_bias bectap_lshift bectap_protect; do
  if ! grep -qi "^\.subckt  *$block " "$SIGNOFF_NETLIST"; then
    echo "port_deck: $SIGNOFF_NETLIST holds no $block" >&2
    exit 1
  fi
done

{
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"

  # Standard cells of the top level that the netlist lacks
  for cell in $(sed -n '/^\.subckt  *bectap /,/^\.ends/p' "$spice/bectap.spice" | awk '/^X/ {print $NF}' | sort -u); do
    if ! grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST"; then
      sed -n "/^\.subckt  *$cell /,/^\.ends/p" "$cells"
    fi
  done

  # The parent of the drawn core with its trim, and the top level without its includes
  sed "/^\.include /d" "$spice/bectap_buffer.spice" "$spice/bectap_trim.spice"
  sed -n '/^\.subckt  *bectap /,/^\.ends/p' "$spice/bectap.spice"
} > "$out"

for block in bectap_buffer bectap_trim bectap; do
  if ! grep -qi "^\.subckt  *$block " "$out"; then
    echo "port_deck: $out has no $block" >&2
    exit 1
  fi
done
