* bectap bypass measurement test: IN2 peaks at 2.0 V, outside the window around IN0's peak

.param vdd=3.3 vccd=1.8
.param case_r0=1.5k case_r1=2k case_r2=1k case_r3=1.5k case_stuck=0 case_peak2=2.0
.include mux_bypass_standin.spice
.include ../../benches/bypass.sp
