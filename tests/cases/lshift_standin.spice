* bectap stand-in for the level-shifter measurement: known delay per output

* Each shifter input dk copies its control pin. Each output is the input scaled to
* VDDA and delayed by a matched line of case_q0 to case_q5 (true side) or case_qb0
* to case_qb5 (complement). With case_stuck = 1 the complement of bit 3 never moves.
.subckt bectap VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN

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
TQ0 u0 VSS on0 VSS Z0=50 TD={case_q0}
TQ1 u1 VSS on1 VSS Z0=50 TD={case_q1}
TQ2 u2 VSS on2 VSS Z0=50 TD={case_q2}
TQ3 u3 VSS on3 VSS Z0=50 TD={case_q3}
TQ4 u4 VSS bypon VSS Z0=50 TD={case_q4}
TQ5 u5 VSS bufon VSS Z0=50 TD={case_q5}
TB0 v0 VSS on0b VSS Z0=50 TD={case_qb0}
TB1 v1 VSS on1b VSS Z0=50 TD={case_qb1}
TB2 v2 VSS on2b VSS Z0=50 TD={case_qb2}
TB3 v3 VSS on3b VSS Z0=50 TD={case_qb3}
TB4 v4 VSS byponb VSS Z0=50 TD={case_qb4}
TB5 v5 VSS bufonb VSS Z0=50 TD={case_qb5}
RQ0 on0 VSS 50
RQ1 on1 VSS 50
RQ2 on2 VSS 50
RQ3 on3 VSS 50
RQ4 bypon VSS 50
RQ5 bufon VSS 50
RB0 on0b VSS 50
RB1 on1b VSS 50
RB2 on2b VSS 50
RB3 on3b VSS 50
RB4 byponb VSS 50
RB5 bufonb VSS 50

* pins that the real port loads
RIN0 IN0 VSS 1g
RIN1 IN1 VSS 1g
RIN2 IN2 VSS 1g
RIN3 IN3 VSS 1g
RPAD PAD VSS 1g
RIREF IREF VSS 100k
.ends bectap
