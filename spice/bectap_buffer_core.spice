* bectap buffer core: input pair, NMOS mirror and tail of the first stage

* Junction areas follow the drawn layout, every device one finger with 0.29 um of
* diffusion past the gate: ad = as = 0.29 W and pd = ps = 2 W + 0.58.

.subckt bectap_buffer_core INP INN STAGE1 MIRROR VBP ENB VDDA VSS

* tail, one copy of the bank's 5.6/1 diode, so it sits in the diode's W bin and the
* trim's reference stack tracks it. 5 uA gives 0.7 V/us on Cc, and at gm/ID 10 it
* stays saturated with 1.4 V in at ss, -40 C and 3.0 V.
XM5 tail VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* input pair, four segments a side, drawn ABBA over BAAB
* 2.5 uA a side at gm/ID 14.5. WL of 75 um2 a segment keeps the pair's sigma near 1 mV.
XM1A MIRROR INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1B MIRROR INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1C MIRROR INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1D MIRROR INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2A STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2B STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2C STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2D STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load, two segments a side, turned and drawn D A B B A D under the pair
* 2.5 uA a side at gm/ID 7.2, which keeps its VGS near M6's, so the systematic
* offset stays near 30 uV. At a fixed gm/ID only L shrinks the mirror's Vt share of
* the offset, so L = 16 halves the share that L = 8 gave. Its pole stays near 3 MHz,
* five times the loop's unity gain.
XM3A MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9
XM3B MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9
XM4A STAGE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9
XM4B STAGE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9

* mirror power-down, minimum switch
XMOFFM MIRROR ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* antenna diodes, 0.6 x 0.6 um
* ENB and VBP reach long routes at the top level, and ENB has only 0.5 um2 of gate.
* A diode on each inside the core drains the charge that those routes collect.
XDENB VSS ENB sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
XDVBP VSS VBP sky130_fd_pr__diode_pw2nd_05v5 area=0.36 perim=2.4
.ends bectap_buffer_core
