* bectap bias: low-voltage cascode mirror bank, VBP for the buffer's tail and load

* Junction areas assume the fold given on each line, with 0.29 um of diffusion past
* the gate on every side: ad = as = 0.29 W. One finger gives pd = ps = 2 W + 0.58.
* An even fold nf puts the drain on the inner strips, so pd = W + 0.58 nf and
* ps = W + 2 W/nf + 0.58 nf.

.subckt bectap_bias IREF VBP EN ENB VDDA VSS

* reference, IREF into the cascoded diode
* bottom at 5 uA, gm/ID 8 and L = 4, saturated with the 0.3 V that VCN leaves it
XMN1 bottom1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7.31 L=4 ad=2.12 as=2.12 pd=15.2 ps=15.2
* cascode at gm/ID 12 for a low VGS, L = 2 for its output resistance (fold 2)
XMN2 IREF VCN bottom1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.9 L=2 ad=2.871 as=2.871 pd=11.06 ps=20.96

* cascode sink, a copy of the reference
XMN3 bottom3 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7.31 L=4 ad=2.12 as=2.12 pd=15.2 ps=15.2
XMN4 VBP VCN bottom3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=9.9 L=2 ad=2.871 as=2.871 pd=11.06 ps=20.96
* VBP diode, 5 uA at gm/ID 10, the unit that M5 and M7 copy
XMPBP VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* cascode gate branch, a quarter of the reference
* The sink that feeds this branch has no cascode, so the bank cannot rest with VCN at
* VSS and every branch off while IREF flows.
XMN7 feed IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.8 L=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMPFEED feed feed VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMPCN VCN feed VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1.4 L=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
* diode at gm/ID 3.5, so VCN is the cascode's VGS plus 0.3 V
XMN5 VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.71 L=8 ad=0.2059 as=0.2059 pd=2 ps=2

* power-down, minimum switches
* IREF is sunk to VSS while EN is low, so the pin stays defined with the bench
* reference on.
XMOFFREF IREF ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFCN VCN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFBP VBP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFFEED feed EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 over field
* IREF and VCN each run 60 um along the bank
CWIREF IREF VSS 6f
CWVCN VCN VSS 6f
.ends bectap_bias
