# Design failures

Each entry is a failure met while building the port: what failed, its cause and its fix.

## Controller saw extra clock edges through the input bridge

The first whole-port run raised `ready` 6.9 us after the read was made, where 80 clocks give 8 us. The adc_bridge in front of the controller had separate low and high thresholds, so every edge passed through the unknown state, and Icarus counted the 0-to-X and X-to-1 steps as two rising edges on some transitions. Both thresholds are now at half of VCCD, and `ready` comes exactly 80 clocks after `buf_en`.
