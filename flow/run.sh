#!/bin/sh
# bectap flow: bectap_ctrl through the stock OpenROAD flow, timed at its slow and fast corners
# Usage: flow/run.sh [--header FILE --netlist FILE], from the project's root
set -eu

fail() {
  echo "flow: $*" >&2
  exit 1
}

# The header and netlist come from signoff, or else from the command line
header=${SIGNOFF_HEADER:-}
netlist=${SIGNOFF_NETLIST:-}
while [ $# -gt 0 ]; do
  case $1 in
    --header) [ $# -ge 2 ] || fail "--header needs a file"; header=$2; shift 2 ;;
    --netlist) [ $# -ge 2 ] || fail "--netlist needs a file"; netlist=$2; shift 2 ;;
    *) fail "unknown argument $1" ;;
  esac
done
[ -n "$header" ] && [ -n "$netlist" ] ||
  fail "no port netlist: run under signoff, or pass --header and --netlist of a former signoff run"

root=$(pwd)
[ -f "$root/flow/config.mk" ] || fail "run from the project's root"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME names no ORFS flow ($FLOW_HOME)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make ngspice openroad yosys; do
  command -v $tool > /dev/null || fail "no $tool on the path"
done
for file in "$header" "$netlist"; do
  [ -s "$file" ] || fail "no file $file"
done
SIGNOFF_HEADER=$(realpath "$header")
SIGNOFF_NETLIST=$(realpath "$netlist")
export SIGNOFF_HEADER SIGNOFF_NETLIST

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work/load"
start=$(date +%s)

# Returns the value printed as 'NAME = number' last in a log, or fails
figure() {
  [ -s "$1" ] || fail "no report $1"
  value=$(sed -n "s/^$2 = \(.*\)$/\1/p" "$1" | tail -n 1)
  echo "$value" | grep -Eq '^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$' ||
    fail "no number for $2 in $1"
  echo "$value"
}

# Output load
# The port's control pins are measured at the header's corner, and 30 fF of
# wire is added for the 300 um from the controller (0.1 fF/um). ready and
# unlocked go back to the microcontroller and are given the same load.
sh "$root/benches/lib/port_deck.sh" "$work/load/port.spice"
cp "$root/flow/pin_load.sp" "$work/load/"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n' > "$work/load/.spiceinit"
(cd "$work/load" && ngspice -b pin_load.sp > pin_load.log 2> pin_load.err) ||
  fail "ngspice failed, see $work/load/pin_load.log"
! grep -q '^Error' "$work/load/pin_load.log" "$work/load/pin_load.err" ||
  fail "ngspice reported an error, see $work/load/pin_load.log"
pin_ff=$(figure "$work/load/pin_load.log" pin_cap_ff)
wire_ff=30
load_pf=$(awk -v pin="$pin_ff" -v wire="$wire_ff" 'BEGIN { printf "%.5f", (pin + wire) / 1000 }')
{
  echo "# Port pin $pin_ff fF (pin_load.sp) and wire $wire_ff fF"
  echo "set_load $load_pf [all_outputs]"
} > "$work/load.sdc"
export BECTAP_LOAD=$work/load.sdc

# Flow
# MAKEFLAGS from a calling make would reach the flow's own make. Yosys's abc
# can hang under a long TMPDIR where TERM is unset, as in CI.
unset MAKEFLAGS MAKELEVEL MFLAGS
export TMPDIR=/tmp
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work/orfs"
$orfs finish > "$work/orfs.log" 2>&1 || fail "the flow stopped, see $work/orfs.log"
results=$work/orfs/results/sky130hd/bectap_ctrl/base
reports=$work/orfs/reports/sky130hd/bectap_ctrl/base
logs=$work/orfs/logs/sky130hd/bectap_ctrl/base
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done

# Corners
setup=
hold=
antenna=
for corner in SLOW FAST; do
  lib=$($orfs --no-print-directory print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
  [ -f "$lib" ] || fail "no Liberty file for $corner ($lib)"
  log=$work/timing_$(echo $corner | tr A-Z a-z).log
  BECTAP_RESULTS=$results BECTAP_CORNER_LIB=$lib BECTAP_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$log" 2>&1 ||
    fail "timing at $corner failed, see $log"
  setup="$setup $(figure "$log" setup_slack_ns)"
  hold="$hold $(figure "$log" hold_slack_ns)"
  antenna="$antenna $(figure "$log" antenna_nets)"
done

# Routing
# An empty DRC report means no violation, so the metric is read beside it.
[ -f "$reports/5_route_drc.rpt" ] || fail "no report $reports/5_route_drc.rpt"
drc_listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drc=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": \([0-9][0-9]*\),*$/\1/p' \
  "$logs/5_2_route.json" | tail -n 1)
[ -n "$drc" ] || fail "no DRC count in $logs/5_2_route.json"

echo "flow: done in $(( $(date +%s) - start )) s, logs in $work" >&2
echo "route_violations = $(echo "$drc $drc_listed$antenna" | awk '{
  drc = $1 > $2 ? $1 : $2; antenna = 0
  for (i = 3; i <= NF; i++) if ($i > antenna) antenna = $i
  print drc + antenna }')"
echo "setup_slack_ns = $(echo $setup | awk '{ m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m }')"
echo "hold_slack_ns = $(echo $hold | awk '{ m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m }')"
