* bectap offset trim: binary-weighted current sinks on one side of the mirror

.subckt bectap_trim_unit D G VSS
* 6 nA in weak inversion, at gm/ID 17.3 near the table's end. A step is the unit over
* the pair's gm (36 uS a side), 0.17 mV at tt, and 63 steps reach 10 mV. WL of 8 um2
* holds each unit's spread near 4 %.
XMU D G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bectap_trim_unit

.subckt bectap_trim_unit2 D G VSS
X1 D G VSS bectap_trim_unit
X2 D G VSS bectap_trim_unit
.ends bectap_trim_unit2

.subckt bectap_trim_unit4 D G VSS
X1 D G VSS bectap_trim_unit2
X2 D G VSS bectap_trim_unit2
.ends bectap_trim_unit4

.subckt bectap_trim_unit8 D G VSS
X1 D G VSS bectap_trim_unit4
X2 D G VSS bectap_trim_unit4
.ends bectap_trim_unit8

.subckt bectap_trim_unit16 D G VSS
X1 D G VSS bectap_trim_unit8
X2 D G VSS bectap_trim_unit8
.ends bectap_trim_unit16

.subckt bectap_trim_unit32 D G VSS
X1 D G VSS bectap_trim_unit16
X2 D G VSS bectap_trim_unit16
.ends bectap_trim_unit32

* one magnitude bit: its units sink from X while the bit is set, else from VDDA
.subckt bectap_trim_switch D X ON ONB VDDA VSS
XSX D ON X VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD D ONB VDDA VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bectap_trim_switch

* four of the bank's 5.6/1 units in series
.subckt bectap_trim_stack4 S D G VDDA
X1 N1 G S VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=6.18
X2 N2 G N1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=6.18
X3 N3 G N2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=6.18
X4 D G N3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=6.18
.ends bectap_trim_stack4

.subckt bectap_trim STAGE1 MIRROR VBP ENB T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDDA VSS

* reference, sixteen of the bank's units in series, about 190 nA
XREF1 VDDA R1 VBP VDDA bectap_trim_stack4
XREF2 R1 R2 VBP VDDA bectap_trim_stack4
XREF3 R2 R3 VBP VDDA bectap_trim_stack4
XREF4 R3 VBT VBP VDDA bectap_trim_stack4

* diode of 32 units
XDIODE VBT VBT VSS bectap_trim_unit32

* binary-weighted sinks
XU0 D0 VBT VSS bectap_trim_unit
XU1 D1 VBT VSS bectap_trim_unit2
XU2 D2 VBT VSS bectap_trim_unit4
XU3 D3 VBT VSS bectap_trim_unit8
XU4 D4 VBT VSS bectap_trim_unit16
XU5 D5 VBT VSS bectap_trim_unit32
XS0 D0 X T0 TB0 VDDA VSS bectap_trim_switch
XS1 D1 X T1 TB1 VDDA VSS bectap_trim_switch
XS2 D2 X T2 TB2 VDDA VSS bectap_trim_switch
XS3 D3 X T3 TB3 VDDA VSS bectap_trim_switch
XS4 D4 X T4 TB4 VDDA VSS bectap_trim_switch
XS5 D5 X T5 TB5 VDDA VSS bectap_trim_switch

* sign: a positive code sinks from STAGE1, a negative one from the mirror
XSP X TB6 STAGE1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN X T6 MIRROR VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down
XMOFFT VBT ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bectap_trim
