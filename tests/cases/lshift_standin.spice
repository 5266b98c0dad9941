* bectap stand-in for the level-shifter measurement: known delay per output

* Each shifter input dk copies its control pin. Each latch node is the input scaled
* to VDDA and delayed by a matched line of case_q0 to case_q5 (X, which falls as the
* input rises) or case_qb0 to case_qb5 (Y). Each gate line follows its latch node
* through an RC of case_tau0 to case_tau4 (ON) or case_taub0 to case_taub4 (ONB).
* With case_stuck = 1, Y of bit 3 never moves.
.subckt bectap VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* inputs of the shifters
BD0 d0 VSS V = v(SEL0, VSS)
BD1 d1 VSS V = v(SEL1, VSS)
BD2 d2 VSS V = v(SEL2, VSS)
BD3 d3 VSS V = v(SEL3, VSS)
BD4 d4 VSS V = v(BYP, VSS)
BD5 d5 VSS V = v(BUFEN, VSS)

* levels at VDDA before the delay
BU0 u0 VSS V = v(d0) / v(VCCD, VSS) * v(VDDA, VSS)
BU1 u1 VSS V = v(d1) / v(VCCD, VSS) * v(VDDA, VSS)
BU2 u2 VSS V = v(d2) / v(VCCD, VSS) * v(VDDA, VSS)
BU3 u3 VSS V = v(d3) / v(VCCD, VSS) * v(VDDA, VSS)
BU4 u4 VSS V = v(d4) / v(VCCD, VSS) * v(VDDA, VSS)
BU5 u5 VSS V = v(d5) / v(VCCD, VSS) * v(VDDA, VSS)
BV0 v0 VSS V = v(VDDA, VSS) - v(u0)
BV1 v1 VSS V = v(VDDA, VSS) - v(u1)
BV2 v2 VSS V = v(VDDA, VSS) - v(u2)
BV3 v3 VSS V = v(VDDA, VSS) * (1 - case_stuck) - v(u3) * (1 - case_stuck) + v(VDDA, VSS) * case_stuck
BV4 v4 VSS V = v(VDDA, VSS) - v(u4)
BV5 v5 VSS V = v(VDDA, VSS) - v(u5)

* matched lines: the far end is the near end, exactly one delay later
TQ0 v0 VSS xshift.xbit0.x VSS Z0=50 TD={case_q0}
TQ1 v1 VSS xshift.xbit1.x VSS Z0=50 TD={case_q1}
TQ2 v2 VSS xshift.xbit2.x VSS Z0=50 TD={case_q2}
TQ3 v3 VSS xshift.xbit3.x VSS Z0=50 TD={case_q3}
TQ4 v4 VSS xshift.xbit4.x VSS Z0=50 TD={case_q4}
TQ5 v5 VSS xshift.xbit5.x VSS Z0=50 TD={case_q5}
TB0 u0 VSS xshift.xbit0.y VSS Z0=50 TD={case_qb0}
TB1 u1 VSS xshift.xbit1.y VSS Z0=50 TD={case_qb1}
TB2 u2 VSS xshift.xbit2.y VSS Z0=50 TD={case_qb2}
TB3 u3 VSS xshift.xbit3.y VSS Z0=50 TD={case_qb3}
TB4 u4 VSS xshift.xbit4.y VSS Z0=50 TD={case_qb4}
TB5 u5 VSS xshift.xbit5.y VSS Z0=50 TD={case_qb5}
RQ0 xshift.xbit0.x VSS 50
RQ1 xshift.xbit1.x VSS 50
RQ2 xshift.xbit2.x VSS 50
RQ3 xshift.xbit3.x VSS 50
RQ4 xshift.xbit4.x VSS 50
RQ5 xshift.xbit5.x VSS 50
RB0 xshift.xbit0.y VSS 50
RB1 xshift.xbit1.y VSS 50
RB2 xshift.xbit2.y VSS 50
RB3 xshift.xbit3.y VSS 50
RB4 xshift.xbit4.y VSS 50
RB5 xshift.xbit5.y VSS 50

* gate lines: one RC each from the latch, 10 to 90 % in 2.197 tau
BG0 g0 VSS V = v(VDDA, VSS) - v(xshift.xbit0.x)
BG1 g1 VSS V = v(VDDA, VSS) - v(xshift.xbit1.x)
BG2 g2 VSS V = v(VDDA, VSS) - v(xshift.xbit2.x)
BG3 g3 VSS V = v(VDDA, VSS) - v(xshift.xbit3.x)
BG4 g4 VSS V = v(VDDA, VSS) - v(xshift.xbit4.x)
BH0 h0 VSS V = v(xshift.xbit0.x)
BH1 h1 VSS V = v(xshift.xbit1.x)
BH2 h2 VSS V = v(xshift.xbit2.x)
BH3 h3 VSS V = v(xshift.xbit3.x)
BH4 h4 VSS V = v(xshift.xbit4.x)
RG0 g0 on0 1k
RG1 g1 on1 1k
RG2 g2 on2 1k
RG3 g3 on3 1k
RG4 g4 bypon 1k
RH0 h0 on0b 1k
RH1 h1 on1b 1k
RH2 h2 on2b 1k
RH3 h3 on3b 1k
RH4 h4 byponb 1k
CG0 on0 VSS {case_tau0 / 1k}
CG1 on1 VSS {case_tau1 / 1k}
CG2 on2 VSS {case_tau2 / 1k}
CG3 on3 VSS {case_tau3 / 1k}
CG4 bypon VSS {case_tau4 / 1k}
CH0 on0b VSS {case_taub0 / 1k}
CH1 on1b VSS {case_taub1 / 1k}
CH2 on2b VSS {case_taub2 / 1k}
CH3 on3b VSS {case_taub3 / 1k}
CH4 byponb VSS {case_taub4 / 1k}

* pins that the real port loads
RIN0 IN0 VSS 1g
RIN1 IN1 VSS 1g
RIN2 IN2 VSS 1g
RIN3 IN3 VSS 1g
RPAD PAD VSS 1g
RIREF IREF VSS 100k
.ends bectap
