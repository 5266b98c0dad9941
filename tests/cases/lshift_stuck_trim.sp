* bectap level-shifter measurement test: Y of trim bit 6 never moves, so both figures must be nan

.param vdd=3.3 vccd=1.8
.param case_q0=3n case_q1=3n case_q2=3n case_q3=3n case_q4=3n case_q5=3n
.param case_qb0=2n case_qb1=2n case_qb2=2n case_qb3=2n case_qb4=2n case_qb5=2n
.param case_qt0=3n case_qt1=3n case_qt2=3n case_qt3=3n case_qt4=3n case_qt5=3n case_qt6=3n
.param case_qtb0=2n case_qtb1=2n case_qtb2=2n case_qtb3=2n case_qtb4=2n case_qtb5=2n case_qtb6=2n
.param case_qs0=3n case_qsb0=2n case_qsp=3n case_qspb=2n
.param case_stuck=0 case_stuck_trim=1
.param case_tau0=100n case_tau1=100n case_tau2=100n case_tau3=100n case_tau4=100n case_taup=100n
.param case_taub0=100n case_taub1=100n case_taub2=100n case_taub3=100n case_taub4=100n case_taupb=100n
.include lshift_standin.spice
.include ../../benches/lshift.sp
