* bectap bypass measurement test: the bypass gate never rises, so the figure must be nan

.param vdd=3.3 vccd=1.8
.param case_r0=1k case_r1=1k case_r2=1k case_r3=1k case_stuck=1 case_peak2=1.25
.include mux_bypass_standin.spice
.include ../../benches/bypass.sp
