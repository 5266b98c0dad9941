#!/bin/sh
# Known-answer tests of the level-shifter delay and gate edge measurements, on stand-in blocks.
# Run from anywhere: sh tests/lshift_bench.sh
cd "$(dirname "$0")/cases" || exit 2
failures=0
. ../known_answer.sh

# the slowest output, on either side, in a switch, enable, trim or bus B bit
check lshift_worst_bit2.sp delay_ns 7.0 0.05 "worst latch on bit 2"
check lshift_worst_bit4.sp delay_ns 7.0 0.05 "worst latch on bit 4"
check lshift_worst_trim.sp delay_ns 7.0 0.05 "worst latch on bit t4"
check lshift_worst_s0.sp delay_ns 7.0 0.05 "worst latch on bit s0"
check lshift_stuck.sp delay_ns nan 0 "bit 3 did not flip both ways"
check lshift_stuck_trim.sp delay_ns nan 0 "bit t6 did not flip both ways"

# the slowest gate line, ON or ONB, in any switch bit of bus A or bus B's path (bit 5)
check lshift_worst_bit2.sp gate_edge_ns 439.4 2 "slowest gate edge on bit 2"
check lshift_worst_bit4.sp gate_edge_ns 439.4 2 "slowest gate edge on bit 4"
check lshift_worst_trim.sp gate_edge_ns 439.4 2 "slowest gate edge on bit 1"
check lshift_worst_s0.sp gate_edge_ns 439.4 2 "slowest gate edge on bit 5"
check lshift_stuck.sp gate_edge_ns nan 0 "bit 3 did not flip both ways"
check lshift_stuck_trim.sp gate_edge_ns nan 0 "bit t6 did not flip both ways"

finish
