* bectap level-shifter measurement test: bit 2 is the slowest, 7 ns on its true output

.param vdd=3.3 vccd=1.8
.param case_q0=3n case_q1=3n case_q2=7n case_q3=3n case_q4=4n case_q5=3n
.param case_qb0=2n case_qb1=2n case_qb2=2n case_qb3=2n case_qb4=5n case_qb5=2n
.param case_stuck=0
.include lshift_standin.spice
.include ../../benches/lshift.sp
