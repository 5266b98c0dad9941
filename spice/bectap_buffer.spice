* bectap buffer: two-stage Miller amplifier, PMOS input pair, nulling resistor

* Junction areas assume the fold given on each line, with 0.29 um of diffusion past
* the gate on every side: ad = as = 0.29 W. One finger gives pd = ps = 2 W + 0.58.
* An even fold nf puts the drain on the inner strips, so pd = W + 0.58 nf and
* ps = W + 2 W/nf + 0.58 nf.

.subckt bectap_buffer INP INN OUT VBP EN ENB VDDA VSS

* tail, 4 uA from the bank's 5 uA diode for 0.57 V/us on Cc. At gm/ID 10 it stays
* saturated with 1.4 V in at ss, -40 C and 3.0 V.
XM5 tail VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* input pair, four segments a side, drawn ABBA over BAAB
* 2 uA a side at gm/ID 15. WL of 75 um2 a segment keeps the pair's sigma near 1 mV.
XM1A mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1B mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1C mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1D mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2A stage1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2B stage1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2C stage1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2D stage1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load
* gm/ID 8 and L = 8 keep its share of the offset near 0.8 mV and its pole near 10 MHz.
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.1 L=8 ad=1.769 as=1.769 pd=12.78 ps=12.78
XM4 stage1 mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.1 L=8 ad=1.769 as=1.769 pd=12.78 ps=12.78

* second stage
* 50 uA at the mirror's gm/ID of 8, so its VGS matches the mirror's and the systematic
* offset vanishes. L = 1 keeps its gate near 0.1 pF. Folded in two.
XM6 OUT stage1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16.08 L=1 ad=4.663 as=4.663 pd=17.24 ps=33.32
* second-stage load
* Ten copies of the bank's VBP diode, because one wide device lands in another W bin
* of the model and carries 8% less. Drawn as one fold of ten fingers, so each copy
* has a tenth of its junctions.
XM7A OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7B OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7C OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7D OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7E OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7F OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7G OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7H OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7I OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3
XM7J OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=5.6 L=1 ad=1.624 as=1.624 pd=6.18 ps=7.3

* compensation
* Rz must stay above 1/gm6 to keep the zero in the left half-plane. The closest case
* is ff_hot with the output at 0.2 V, where M6 leaves saturation: 4.5 kohm against
* 4.1 kohm. The bottom plate of Cc is on OUT, which is driven.
XRZ stage1 zero VSS sky130_fd_pr__res_high_po W=1.41 L=20.5
XCC zero OUT sky130_fd_pr__cap_mim_m3_1 W=59 L=59

* power-down, minimum switches
* The bank holds VBP at VDDA while EN is low, so M5 and M7 need no pull-up here and
* EN is not used.
XMOFFM mirror ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFS stage1 ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 over field
* tail and drains run 40 um across the pair's array, stage1 60 um on to M6 and Rz
CWTAIL tail VSS 4f
CWMIRROR mirror VSS 4f
CWSTAGE1 stage1 VSS 6f
* OUT runs 50 um from M6 and M7 to Cc
CWOUT OUT VSS 5f
.ends bectap_buffer
