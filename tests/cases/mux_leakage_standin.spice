* bectap stand-in for the leakage measurement: known current out of each input

* Each input sinks a set current (in nA) to VSS: case_sel while it is read,
* case_other while another channel is read, case_off while the port is disabled,
* case_byp while it is bypassed and half of case_other while another input is.
* case_joined adds to these while bus B joins the input, case_drift adds a slope in
* nA/us, and case_offset puts PADI that far off BUS. With case_stuck_path = 1 bus
* B's path gate never rises, and with case_stuck_bypass = 1 the bypass gate.
.subckt bectap VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD PADS IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN
+ SELB0 SELB1 SELB2 SELB3 PATHB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* controls at VDDA, as the shifters give them
BON0 on0 VSS V = v(SEL0, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BON1 on1 VSS V = v(SEL1, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BON2 on2 VSS V = v(SEL2, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BON3 on3 VSS V = v(SEL3, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BBYP bypon VSS V = v(BYP, VSS) / v(VCCD, VSS) * v(VDDA, VSS) * (1 - case_stuck_bypass)
BBUF bufon VSS V = v(BUFEN, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BSON0 son0 VSS V = v(SELB0, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BSON1 son1 VSS V = v(SELB1, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BSON2 son2 VSS V = v(SELB2, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BSON3 son3 VSS V = v(SELB3, VSS) / v(VCCD, VSS) * v(VDDA, VSS)
BPON pon VSS V = v(PATHB, VSS) / v(VCCD, VSS) * v(VDDA, VSS) * (1 - case_stuck_path)

* states as fractions
BS0 s0 VSS V = v(on0, VSS) / v(VDDA, VSS)
BS1 s1 VSS V = v(on1, VSS) / v(VDDA, VSS)
BS2 s2 VSS V = v(on2, VSS) / v(VDDA, VSS)
BS3 s3 VSS V = v(on3, VSS) / v(VDDA, VSS)
BSE se VSS V = v(bufon, VSS) / v(VDDA, VSS)
BSB sb VSS V = v(bypon, VSS) / v(VDDA, VSS)
BJ0 j0 VSS V = v(son0, VSS) / v(VDDA, VSS)
BJ1 j1 VSS V = v(son1, VSS) / v(VDDA, VSS)
BJ2 j2 VSS V = v(son2, VSS) / v(VDDA, VSS)
BJ3 j3 VSS V = v(son3, VSS) / v(VDDA, VSS)
BSP sp VSS V = v(pon, VSS) / v(VDDA, VSS)

* bus on the selected input, PADI on the bus
BBUS bus VSS V = v(s0) * v(IN0) + v(s1) * v(IN1) + v(s2) * v(IN2) + v(s3) * v(IN3)
BPADI padi VSS V = v(bus) + v(se) * case_offset

* BUSB on the joined input, parked at VSS, and PADS behind the path
BBUSB busb VSS V = v(j0) * v(IN0) + v(j1) * v(IN1) + v(j2) * v(IN2) + v(j3) * v(IN3)
BPADSI padsi VSS V = v(sp) * v(busb)

* leakage
BL0 IN0 VSS I = 1e-9 * (v(s0) * (1 - v(sb)) * case_sel0 + (v(se) + 0.5 * v(sb)) * (1 - v(s0)) * case_other0
+ + (1 - v(se)) * (1 - v(sb)) * case_off0 + v(sb) * v(s0) * case_byp0 + v(j0) * case_joined0 + case_drift * time * 1e6)
BL1 IN1 VSS I = 1e-9 * (v(s1) * (1 - v(sb)) * case_sel1 + (v(se) + 0.5 * v(sb)) * (1 - v(s1)) * case_other1
+ + (1 - v(se)) * (1 - v(sb)) * case_off1 + v(sb) * v(s1) * case_byp1 + v(j1) * case_joined1 + case_drift * time * 1e6)
BL2 IN2 VSS I = 1e-9 * (v(s2) * (1 - v(sb)) * case_sel2 + (v(se) + 0.5 * v(sb)) * (1 - v(s2)) * case_other2
+ + (1 - v(se)) * (1 - v(sb)) * case_off2 + v(sb) * v(s2) * case_byp2 + v(j2) * case_joined2 + case_drift * time * 1e6)
BL3 IN3 VSS I = 1e-9 * (v(s3) * (1 - v(sb)) * case_sel3 + (v(se) + 0.5 * v(sb)) * (1 - v(s3)) * case_other3
+ + (1 - v(se)) * (1 - v(sb)) * case_off3 + v(sb) * v(s3) * case_byp3 + v(j3) * case_joined3 + case_drift * time * 1e6)

* pins that the real port loads
RPAD PAD padi 500
RPADS PADS padsi 500
RIREF IREF VSS 100k
.ends bectap
