#!/bin/sh
# Block runs at the corner that signoff gives, then the model's parameter file
# Usage: model_params.sh FILE. The runs go in the file's folder.
set -eu

out=$1
root=$(pwd)
folder=$(cd "$(dirname "$out")" && pwd)

sh "$root/benches/lib/port_deck.sh" "$folder/port.spice"
cp "$root/benches/model/slices.spice" "$folder/slices.spice"

for deck in switch buffer rest trim gates busb_law busb; do
  cp "$root/benches/model/$deck.sp" "$folder/$deck.sp"
  if ! (cd "$folder" && ngspice -b "$deck.sp" > "$deck.log" 2>&1); then
    echo "model_params: ngspice failed on $deck.sp, see $folder/$deck.log" >&2
    exit 1
  fi
  if grep -q '^Error' "$folder/$deck.log"; then
    echo "model_params: ngspice reported an error in $deck.sp, see $folder/$deck.log" >&2
    exit 1
  fi
  if [ ! -s "$folder/$deck.dat" ]; then
    echo "model_params: $deck.sp wrote no $deck.dat" >&2
    exit 1
  fi
done

python3 "$root/benches/model_params.py" "$folder" "$out"
