* bectap stand-in for the level-shifter measurement: known delay per output

* Each input buffer copies its pin. Each latch node is the shifter's input scaled to
* VDDA and delayed by a matched line: case_q0 to case_q5, case_qt0 to case_qt6,
* case_qs0 and case_qsp for X, which falls as the input rises, and case_qb0 to
* case_qb5, case_qtb0 to case_qtb6, case_qsb0 and case_qspb for Y. Bus B's bits s1
* to s3 have no latch here. Each gate line of bus A's switch bits and bus B's path
* bit follows its latch node through an RC of case_tau0 to case_tau4 and case_taup
* (ON) or case_taub0 to case_taub4 and case_taupb (ONB). With case_stuck = 1, Y of
* bit 3 never moves, and with case_stuck_trim = 1, Y of trim bit 6.

* step grid
* The bench caps the step at 100 ns, which the real lines' own edges refine but an
* ideal RC does not. A 25 ns pulse sets breakpoints that keep the RC lines' steps
* as fine as the real ones.
VGRID grid 0 PULSE(0 1 0 1n 1n 10n 25n)
RGRID grid 0 1k

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
BX X VGND V = v(A, VGND)
.ends sky130_fd_sc_hd__buf_2

.subckt bectap_lshift D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 Q3 Q4 Q5 QB0 QB1 QB2 QB3 QB4 QB5
+ OPEN0 OPEN1 OPEN2 OPEN3 OPEN4 OPENB0 OPENB1 OPENB2 OPENB3 OPENB4
+ DT0 DT1 DT2 DT3 DT4 DT5 DT6 QT0 QT1 QT2 QT3 QT4 QT5 QT6 QTB0 QTB1 QTB2 QTB3 QTB4 QTB5 QTB6
+ DS0 DS1 DS2 DS3 DSP QS0 QS1 QS2 QS3 QSP QSB0 QSB1 QSB2 QSB3 QSPB
+ OPENS0 OPENS1 OPENS2 OPENS3 OPENSP OPENSB0 OPENSB1 OPENSB2 OPENSB3 OPENSPB
+ VCCD VDDA VSS

* levels at VDDA before the delay
BU0 u0 VSS V = v(D0, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BU1 u1 VSS V = v(D1, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BU2 u2 VSS V = v(D2, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BU3 u3 VSS V = v(D3, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BU4 u4 VSS V = v(D4, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BU5 u5 VSS V = v(D5, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT0 ut0 VSS V = v(DT0, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT1 ut1 VSS V = v(DT1, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT2 ut2 VSS V = v(DT2, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT3 ut3 VSS V = v(DT3, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT4 ut4 VSS V = v(DT4, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT5 ut5 VSS V = v(DT5, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUT6 ut6 VSS V = v(DT6, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUS0 us0 VSS V = v(DS0, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BUSP usp VSS V = v(DSP, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BV0 v0 VSS V = v(VDDA, VSS) - v(u0)
BV1 v1 VSS V = v(VDDA, VSS) - v(u1)
BV2 v2 VSS V = v(VDDA, VSS) - v(u2)
BV3 v3 VSS V = v(VDDA, VSS) * (1 - case_stuck) - v(u3) * (1 - case_stuck) + v(VDDA, VSS) * case_stuck
BV4 v4 VSS V = v(VDDA, VSS) - v(u4)
BV5 v5 VSS V = v(VDDA, VSS) - v(u5)
BVT0 vt0 VSS V = v(VDDA, VSS) - v(ut0)
BVT1 vt1 VSS V = v(VDDA, VSS) - v(ut1)
BVT2 vt2 VSS V = v(VDDA, VSS) - v(ut2)
BVT3 vt3 VSS V = v(VDDA, VSS) - v(ut3)
BVT4 vt4 VSS V = v(VDDA, VSS) - v(ut4)
BVT5 vt5 VSS V = v(VDDA, VSS) - v(ut5)
BVT6 vt6 VSS V = v(VDDA, VSS) * (1 - case_stuck_trim) - v(ut6) * (1 - case_stuck_trim) + v(VDDA, VSS) * case_stuck_trim
BVS0 vs0 VSS V = v(VDDA, VSS) - v(us0)
BVSP vsp VSS V = v(VDDA, VSS) - v(usp)

* matched lines: the far end is the near end, exactly one delay later
* REL and ABS at a hundredth make each line set a breakpoint at its delayed edge,
* which the defaults missed under a 100 ns step cap.
TQ0 v0 VSS xbit0.x VSS Z0=50 TD={case_q0} REL=0.01 ABS=0.01
TQ1 v1 VSS xbit1.x VSS Z0=50 TD={case_q1} REL=0.01 ABS=0.01
TQ2 v2 VSS xbit2.x VSS Z0=50 TD={case_q2} REL=0.01 ABS=0.01
TQ3 v3 VSS xbit3.x VSS Z0=50 TD={case_q3} REL=0.01 ABS=0.01
TQ4 v4 VSS xbit4.x VSS Z0=50 TD={case_q4} REL=0.01 ABS=0.01
TQ5 v5 VSS xbit5.x VSS Z0=50 TD={case_q5} REL=0.01 ABS=0.01
TQT0 vt0 VSS xbitt0.x VSS Z0=50 TD={case_qt0} REL=0.01 ABS=0.01
TQT1 vt1 VSS xbitt1.x VSS Z0=50 TD={case_qt1} REL=0.01 ABS=0.01
TQT2 vt2 VSS xbitt2.x VSS Z0=50 TD={case_qt2} REL=0.01 ABS=0.01
TQT3 vt3 VSS xbitt3.x VSS Z0=50 TD={case_qt3} REL=0.01 ABS=0.01
TQT4 vt4 VSS xbitt4.x VSS Z0=50 TD={case_qt4} REL=0.01 ABS=0.01
TQT5 vt5 VSS xbitt5.x VSS Z0=50 TD={case_qt5} REL=0.01 ABS=0.01
TQT6 vt6 VSS xbitt6.x VSS Z0=50 TD={case_qt6} REL=0.01 ABS=0.01
TQS0 vs0 VSS xbits0.x VSS Z0=50 TD={case_qs0} REL=0.01 ABS=0.01
TQSP vsp VSS xbitsp.x VSS Z0=50 TD={case_qsp} REL=0.01 ABS=0.01
TB0 u0 VSS xbit0.y VSS Z0=50 TD={case_qb0} REL=0.01 ABS=0.01
TB1 u1 VSS xbit1.y VSS Z0=50 TD={case_qb1} REL=0.01 ABS=0.01
TB2 u2 VSS xbit2.y VSS Z0=50 TD={case_qb2} REL=0.01 ABS=0.01
TB3 u3 VSS xbit3.y VSS Z0=50 TD={case_qb3} REL=0.01 ABS=0.01
TB4 u4 VSS xbit4.y VSS Z0=50 TD={case_qb4} REL=0.01 ABS=0.01
TB5 u5 VSS xbit5.y VSS Z0=50 TD={case_qb5} REL=0.01 ABS=0.01
TBT0 ut0 VSS xbitt0.y VSS Z0=50 TD={case_qtb0} REL=0.01 ABS=0.01
TBT1 ut1 VSS xbitt1.y VSS Z0=50 TD={case_qtb1} REL=0.01 ABS=0.01
TBT2 ut2 VSS xbitt2.y VSS Z0=50 TD={case_qtb2} REL=0.01 ABS=0.01
TBT3 ut3 VSS xbitt3.y VSS Z0=50 TD={case_qtb3} REL=0.01 ABS=0.01
TBT4 ut4 VSS xbitt4.y VSS Z0=50 TD={case_qtb4} REL=0.01 ABS=0.01
TBT5 ut5 VSS xbitt5.y VSS Z0=50 TD={case_qtb5} REL=0.01 ABS=0.01
TBT6 ut6 VSS xbitt6.y VSS Z0=50 TD={case_qtb6} REL=0.01 ABS=0.01
TBS0 us0 VSS xbits0.y VSS Z0=50 TD={case_qsb0} REL=0.01 ABS=0.01
TBSP usp VSS xbitsp.y VSS Z0=50 TD={case_qspb} REL=0.01 ABS=0.01
RQ0 xbit0.x VSS 50
RQ1 xbit1.x VSS 50
RQ2 xbit2.x VSS 50
RQ3 xbit3.x VSS 50
RQ4 xbit4.x VSS 50
RQ5 xbit5.x VSS 50
RQT0 xbitt0.x VSS 50
RQT1 xbitt1.x VSS 50
RQT2 xbitt2.x VSS 50
RQT3 xbitt3.x VSS 50
RQT4 xbitt4.x VSS 50
RQT5 xbitt5.x VSS 50
RQT6 xbitt6.x VSS 50
RQS0 xbits0.x VSS 50
RQSP xbitsp.x VSS 50
RB0 xbit0.y VSS 50
RB1 xbit1.y VSS 50
RB2 xbit2.y VSS 50
RB3 xbit3.y VSS 50
RB4 xbit4.y VSS 50
RB5 xbit5.y VSS 50
RBT0 xbitt0.y VSS 50
RBT1 xbitt1.y VSS 50
RBT2 xbitt2.y VSS 50
RBT3 xbitt3.y VSS 50
RBT4 xbitt4.y VSS 50
RBT5 xbitt5.y VSS 50
RBT6 xbitt6.y VSS 50
RBS0 xbits0.y VSS 50
RBSP xbitsp.y VSS 50

* gate lines: one RC each from the latch, 10 to 90 % in 2.197 tau
BG0 g0 VSS V = v(VDDA, VSS) - v(xbit0.x)
BG1 g1 VSS V = v(VDDA, VSS) - v(xbit1.x)
BG2 g2 VSS V = v(VDDA, VSS) - v(xbit2.x)
BG3 g3 VSS V = v(VDDA, VSS) - v(xbit3.x)
BG4 g4 VSS V = v(VDDA, VSS) - v(xbit4.x)
BGP gp VSS V = v(VDDA, VSS) - v(xbitsp.x)
BH0 h0 VSS V = v(xbit0.x)
BH1 h1 VSS V = v(xbit1.x)
BH2 h2 VSS V = v(xbit2.x)
BH3 h3 VSS V = v(xbit3.x)
BH4 h4 VSS V = v(xbit4.x)
BHP hp VSS V = v(xbitsp.x)
RG0 g0 Q0 1k
RG1 g1 Q1 1k
RG2 g2 Q2 1k
RG3 g3 Q3 1k
RG4 g4 Q4 1k
RGP gp QSP 1k
RH0 h0 QB0 1k
RH1 h1 QB1 1k
RH2 h2 QB2 1k
RH3 h3 QB3 1k
RH4 h4 QB4 1k
RHP hp QSPB 1k
CG0 Q0 VSS {case_tau0 / 1k}
CG1 Q1 VSS {case_tau1 / 1k}
CG2 Q2 VSS {case_tau2 / 1k}
CG3 Q3 VSS {case_tau3 / 1k}
CG4 Q4 VSS {case_tau4 / 1k}
CGP QSP VSS {case_taup / 1k}
CH0 QB0 VSS {case_taub0 / 1k}
CH1 QB1 VSS {case_taub1 / 1k}
CH2 QB2 VSS {case_taub2 / 1k}
CH3 QB3 VSS {case_taub3 / 1k}
CH4 QB4 VSS {case_taub4 / 1k}
CHP QSPB VSS {case_taupb / 1k}

* outputs that the measurement does not read
RLQ5 Q5 VSS 1meg
RLQB5 QB5 VSS 1meg
RLOPEN0 OPEN0 VSS 1meg
RLOPEN1 OPEN1 VSS 1meg
RLOPEN2 OPEN2 VSS 1meg
RLOPEN3 OPEN3 VSS 1meg
RLOPEN4 OPEN4 VSS 1meg
RLOPENB0 OPENB0 VSS 1meg
RLOPENB1 OPENB1 VSS 1meg
RLOPENB2 OPENB2 VSS 1meg
RLOPENB3 OPENB3 VSS 1meg
RLOPENB4 OPENB4 VSS 1meg
RLQT0 QT0 VSS 1meg
RLQT1 QT1 VSS 1meg
RLQT2 QT2 VSS 1meg
RLQT3 QT3 VSS 1meg
RLQT4 QT4 VSS 1meg
RLQT5 QT5 VSS 1meg
RLQT6 QT6 VSS 1meg
RLQTB0 QTB0 VSS 1meg
RLQTB1 QTB1 VSS 1meg
RLQTB2 QTB2 VSS 1meg
RLQTB3 QTB3 VSS 1meg
RLQTB4 QTB4 VSS 1meg
RLQTB5 QTB5 VSS 1meg
RLQTB6 QTB6 VSS 1meg
RLQS0 QS0 VSS 1meg
RLQS1 QS1 VSS 1meg
RLQS2 QS2 VSS 1meg
RLQS3 QS3 VSS 1meg
RLQSB0 QSB0 VSS 1meg
RLQSB1 QSB1 VSS 1meg
RLQSB2 QSB2 VSS 1meg
RLQSB3 QSB3 VSS 1meg
RLOPENS0 OPENS0 VSS 1meg
RLOPENS1 OPENS1 VSS 1meg
RLOPENS2 OPENS2 VSS 1meg
RLOPENS3 OPENS3 VSS 1meg
RLOPENSP OPENSP VSS 1meg
RLOPENSB0 OPENSB0 VSS 1meg
RLOPENSB1 OPENSB1 VSS 1meg
RLOPENSB2 OPENSB2 VSS 1meg
RLOPENSB3 OPENSB3 VSS 1meg
RLOPENSPB OPENSPB VSS 1meg
.ends bectap_lshift

* loads, with only their pins kept defined
.subckt bectap_mux IN0 IN1 IN2 IN3 BUS PADI ON0 ON0B ON1 ON1B ON2 ON2B ON3 ON3B
+ BYP BYPB OPEN0 OPEN1 OPEN2 OPEN3 OPENP OPENB0 OPENB1 OPENB2 OPENB3 OPENBP EN ENB
+ BUSB PADSI SON0 SON0B SON1 SON1B SON2 SON2B SON3 SON3B PON PONB
+ SOPEN0 SOPEN1 SOPEN2 SOPEN3 POPEN SOPENB0 SOPENB1 SOPENB2 SOPENB3 POPENB VDDA VSS
RIN0 IN0 VSS 1g
RIN1 IN1 VSS 1g
RIN2 IN2 VSS 1g
RIN3 IN3 VSS 1g
RBUS BUS VSS 1g
RPADI PADI VSS 1g
RBUSB BUSB VSS 1g
RPADSI PADSI VSS 1g
.ends bectap_mux

.subckt bectap_bias IREF VBP EN ENB VDDA VSS
RIREF IREF VSS 100k
RVBP VBP VSS 1g
.ends bectap_bias

.subckt bectap_buffer INP INN OUT VBP EN ENB BYP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VDDA VSS
ROUT OUT VSS 1g
.ends bectap_buffer

.subckt bectap_protect PAD PADI VDDA VSS
RPAD PAD VSS 1g
.ends bectap_protect
