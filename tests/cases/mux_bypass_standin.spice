* bectap stand-in for the bypass measurement: known path resistance per channel

* Each closed path is a resistance that peaks at 1.5 times its base value
* (case_r0 to case_r3) when the node sits at 1.25 V, channel 2 at case_peak2. With
* case_stuck = 1 the bypass gate never rises, so no path closes.
.subckt bectap VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD PADS IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN
+ SELB0 SELB1 SELB2 SELB3 PATHB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* controls at VDDA, as the shifters give them
BON0 on0 VSS V = v(SEL0, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BON1 on1 VSS V = v(SEL1, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BON2 on2 VSS V = v(SEL2, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BON3 on3 VSS V = v(SEL3, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BBYP bypon VSS V = v(BYP, VSS) / v(VCCD, VSS) * v(VDDA, VSS) * (1 - case_stuck)
BBUF bufon VSS V = v(BUFEN, VSS) / v(VCCD, VSS) * v(VDDA, VSS)

* paths, closed only with the channel and the bypass both on
BP0 IN0 PAD I = v(on0, VSS) * v(bypon, VSS) / (v(VDDA, VSS) * v(VDDA, VSS)) * v(IN0, PAD) / ({case_r0} * (1 + 0.5 * exp(-((v(IN0, VSS) - 1.25) / 0.3)^2)))
BP1 IN1 PAD I = v(on1, VSS) * v(bypon, VSS) / (v(VDDA, VSS) * v(VDDA, VSS)) * v(IN1, PAD) / ({case_r1} * (1 + 0.5 * exp(-((v(IN1, VSS) - 1.25) / 0.3)^2)))
BP2 IN2 PAD I = v(on2, VSS) * v(bypon, VSS) / (v(VDDA, VSS) * v(VDDA, VSS)) * v(IN2, PAD) / ({case_r2} * (1 + 0.5 * exp(-((v(IN2, VSS) - {case_peak2}) / 0.3)^2)))
BP3 IN3 PAD I = v(on3, VSS) * v(bypon, VSS) / (v(VDDA, VSS) * v(VDDA, VSS)) * v(IN3, PAD) / ({case_r3} * (1 + 0.5 * exp(-((v(IN3, VSS) - 1.25) / 0.3)^2)))

* pins that the real port loads
RIN0 IN0 VSS 1g
RIN1 IN1 VSS 1g
RIN2 IN2 VSS 1g
RIN3 IN3 VSS 1g
RPAD PAD VSS 1g
RPADS PADS VSS 1g
RIREF IREF VSS 100k
.ends bectap
