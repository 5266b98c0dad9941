#!/bin/sh
# Known-answer tests of the bypass and leakage measurements, on stand-in ports.
# Run from anywhere: sh tests/mux_benches.sh
cd "$(dirname "$0")/cases" || exit 2
failures=0
. ../known_answer.sh

# bypass: the peak of the worst channel, found in either order
check mux_bypass_worst_in1.sp r_kohm 3.0 0.01 "worst of all on channel 1 at 1.2"
check mux_bypass_worst_in2.sp r_kohm 3.0 0.01 "worst of all on channel 2 at 1.2"
check mux_bypass_stuck.sp r_kohm nan 0 "not in the bypass state"
check mux_bypass_peak_apart.sp r_kohm nan 0 "channel 2 peaks at the edge of its window"

# leakage: the largest magnitude, found in either order, with either sign, with bus B
# joined and in a bypass
check mux_leakage_worst_in1.sp leak_na 3.0 0.05 "worst at input 1, selection 4"
check mux_leakage_worst_in2.sp leak_na 3.0 0.05 "worst at input 2, selection 4"
check mux_leakage_outward.sp leak_na 4.0 0.05 "worst at input 0, selection 1"
check mux_leakage_worst_joined.sp leak_na 3.0 0.05 "worst at input 2, selection 7"
check mux_leakage_unsettled.sp leak_na nan 0 "still drifts"
check mux_leakage_offset.sp leak_na nan 0 "off BUS"
check mux_leakage_path_stuck.sp leak_na nan 0 "wrong controls"
check mux_leakage_worst_bypass1.sp leak_na 4.3 0.05 "worst at input 1, bypass of in1 with bus b joined"
check mux_leakage_worst_bypass2.sp leak_na 4.3 0.05 "worst at input 2, bypass of in2 with bus b joined"
check mux_leakage_bypass_stuck.sp leak_na nan 0 "has the wrong controls"

finish
