* bectap buffer: two-stage Miller amplifier around the drawn core, nulling resistor

* Junction areas assume the fold given on each line, with 0.29 um of diffusion past
* the gate on every side: ad = as = 0.29 W. One finger gives pd = ps = 2 W + 0.58.
* An even fold nf puts the drain on the inner strips, so pd = W + 0.58 nf and
* ps = W + 2 W/nf + 0.58 nf.

.subckt bectap_buffer INP INN OUT VBP EN ENB BYP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VDDA VSS

* first stage: input pair, mirror and tail
XCORE INP INN stage1 mirror VBP ENB VDDA VSS bectap_buffer_core

* second stage
* 50 uA at gm/ID 8, near the mirror's 7.2, so its VGS stays close to the mirror's and
* the systematic offset stays near 30 uV. L = 1 keeps its gate near 0.1 pF. Folded in two.
XM6 OUT stage1 sink VSS sky130_fd_pr__nfet_g5v0d10v5 W=16.08 L=1 ad=4.663 as=4.663 pd=17.24 ps=33.32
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

* power-down of the second stage, in M6's source
* The switch opens M6 and leaves STAGE1 where it was. A pull-down on STAGE1 would
* carry its whole fall through Cc into PADI, about 0.3 V below the level that the
* pad's 20 pF held, and from a read at 0.2 V that forward-biases the protection
* diode. About 110 ohm at L = 0.5 in four fingers, so it drops 6 mV at 50 uA and
* takes 4 % of M6's gm.
* The bank holds VBP at VDDA while EN is low, so M5 and M7 need no pull-up here.
XMOFFS sink EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=11.6 as=11.6 pd=42.32 ps=62.32

* M6's gate held at VSS while the bypass conducts
* STAGE1 floats on Cc while the buffer is off, so a pad forced above the last read
* would carry it up, and M6 would turn on hard at the next wake. The bypass path to
* the node takes the charge that this pull-down moves through Cc, where a pull-down
* at every disable would push a floating pad below VSS. Long and weak, so that the
* charge reaches the node as a few uA over about a microsecond.
XNHOLD stage1 BYP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* offset trim, a current sunk from one side of the mirror
XTRIM stage1 mirror VBP ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VDDA VSS bectap_trim

* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 over field
* stage1 runs 40 um from the core's edge to M6 and Rz
CWSTAGE1 stage1 VSS 4f
* OUT runs 50 um from M6 and M7 to Cc
CWOUT OUT VSS 5f
.ends bectap_buffer
