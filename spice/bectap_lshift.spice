* bectap lshift: eighteen level shifters from VCCD to VDDA and their VCCD-low hold

* This file carries the only include of the standard cells, so a deck that includes
* it runs under plain ngspice as well. signoff reads the same cells from the kit.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Junction areas assume one finger with 0.29 um of diffusion past the gate on every
* side: ad = as = 0.29 W and pd = ps = 2 W + 0.58.

.subckt bectap_lshift_latch D X Y RUN HOLD VCCD VDDA VSS

* complement in the VCCD domain
XINV D VSS VSS VCCD VCCD DB sky130_fd_sc_hd__inv_1

* cross-coupled pair, L = 2 so that the pull-downs win by 2.4 at VCCD 1.62 V,
* VDDA 3.6 V, ss and -40 C (20 uA against 47 uA)
XPX X Y VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPY Y X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-downs at L = 1, which leaks a quarter of L = 0.5 at 125 C
* The set side runs through a cut device that the hold opens, so a VCCD that
* droops below the hold threshold can never close a path.
XNX X D CUT VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNCUT CUT RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNY Y DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold: Y low is the off state
* Its gate swings to VDDA, so a narrow device beats XPY by far.
XNFORCE Y HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bectap_lshift_latch

.subckt bectap_lshift_bit D Q QB RUN HOLD VCCD VDDA VSS
XLATCH D X Y RUN HOLD VCCD VDDA VSS bectap_lshift_latch

* outputs, sized for the buffer's and the guard's enable gates in about 2 ns
XNQ Q X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPQ Q X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQB QB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPQB QB Y VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bectap_lshift_bit

.subckt bectap_lshift_switch D ON ONB OPEN OPENB RUN HOLD VCCD VDDA VSS
XLATCH D X Y RUN HOLD VCCD VDDA VSS bectap_lshift_latch

* fast complements, which keep the slow drivers' gates off the latch
* Minimum size, because they drive only the switching devices and the phase logic.
XNF FAST X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPF FAST X VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1 ad=0.244 as=0.244 pd=2.52 ps=2.52
XNFB FASTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPFB FASTB Y VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1 ad=0.244 as=0.244 pd=2.52 ps=2.52

* slow drivers of the series gates
* Each line switches through a short device, whose small gate couples little of
* the fast edge into the line, and a long-channel limiter sets its slope. A closing
* edge is slow, so the NMOS charges BUS from VSS as a follower at a few uA, and
* the PMOS conducts only once that is done. An opening edge moves no charge across
* the switch and takes about 200 ns at 3.0 V, which keeps the release of the PMOS
* channel charge into a 1.8 V input below a few uA.

* ON rises through two L = 12 in series, 0.7 to 1 us from 10 to 90 % into 0.25 pF
* (3.6 to 3.0 V). The NMOS limiter at L = 20 gives the 200 ns opening.
XPONS ON FASTB ONP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONL1 ONP1 VSS ONP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONL2 ONP2 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONS ON FASTB ONN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONL ONN1 VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ON carries only 30 fF of NMOS gate, so 0.2 pF of MIM sets its load
XCON ON VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* ONB falls through limiters gated by ON itself, so that it starts only once ON
* is well up and BUS has followed it. At 1.8 V the NMOS follower ends near 1.6 V
* at 3.0 V, and the PMOS must take the rest from the input slowly: three L = 20
* into 0.27 pF of PMOS gate and 0.4 pF of MIM end the fall 1.1 to 1.6 us after the
* request. The PMOS limiter at L = 4 gives the 200 ns opening into the same load.
* The MIM goes to VDDA, so ONB rises with a VDDA ramp before any device can pull it
* up. At ss, -40 C the hold only asserts once VDDA is near 2.2 V.
XPONBS ONB FAST ONBP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONBL ONBP1 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBS ONB FAST ONBN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL1 ONBN1 ON ONBN2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL2 ONBN2 ON ONBN3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL3 ONBN3 ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCONB ONB VDDA sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* open phase: high once the request is off, ON has fallen below an NMOS
* threshold and ONB has risen past a PMOS one
* The pull-up stack is weak, so the ON input trips near its threshold, and the
* keeper then latches the phase. Z has a weak NMOS for the same reason at ONB.
XPZ Z ONB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ Z ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO1 OS1 FAST VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO2 OS2 ON OS1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO3 OPEN Z OS2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNO1 OPEN FAST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 OPEN ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO3 OPEN Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKEEP OPEN OPENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNOB OPENB OPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOB OPENB OPEN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1 ad=0.244 as=0.244 pd=2.52 ps=2.52

* open lines clamped to their rails, which also ends each slow tail
XNCLAMP ON OPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCLAMP ONB OPENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* direct hold of both lines while VCCD is low
* The slow drivers could not follow a 10 us VDDA ramp, so these pull each line to
* its off rail on their own. At L = 0.5 they outdrive the long limiters by far.
XNHOLDON ON HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHOLDONB ONB RUN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bectap_lshift_switch

.subckt bectap_lshift_switchb D ON ONB OPEN OPENB RUN HOLD VCCD VDDA VSS
XLATCH D X Y RUN HOLD VCCD VDDA VSS bectap_lshift_latch

* slow drivers of bus B's series gates
* The latch nodes drive the few small gates below directly.
* A closing channel charges BUSB and the tester's 20 pF on PADS as an NMOS
* follower, so ON must rise at no more than 0.4 V/us at ff, -40 C and 3.6 V to
* keep the input's current under 10 uA. Four L = 20 limiters into 2 pF give
* about a tenth of bus A's slope. The opening edges take 0.3 to 0.8 us, because
* the break must also hold the park's emptying of PADS.
XPONS ON X ONP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONL1 ONP1 VSS ONP2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONL2 ONP2 VSS ONP3 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONL3 ONP3 VSS ONP4 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONL4 ONP4 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONS ON X ONN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONL ONN1 VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCON ON VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32

* ONB waits for ON near the top
* The NMOS follower takes a 1.8 V node's charge only once ON is within a PMOS
* threshold of VDDA, and the PMOS must not start on a BUSB still behind its input.
* The detector's weak NMOS puts its trip there.
XPUP ONX ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNUP ONX ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPUH ONH ONX VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNUH ONH ONX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ONB then falls to about half of VDDA, while ONBHI is high, and on only through
* six L = 20 limiters into 3.2 pF of MIM and the PMOS gates. A node up to 1.98 V
* turns the PMOS on only below that level, and the PMOS must take the rest of the
* node's charge at a few uA, while ON goes on rising and BUSB follows it.
* XNONBF1 is long because the first fall couples into the switched wells through
* the PMOS gates. It takes about 160 ns from 3.2 to 2.2 V at ff, -40 C, 3.6 V. At
* L = 2 it took a third of that, and drove the well of a node at 0.2 V to 0.3 V
* below VSS.
* At that corner the slow phase is still too fast for the rail at 1.98 V, which it
* kicks by 103 mV.
* The limiters sit above their switch and conduct while the bit is open, so that no
* node of the chain floats.
XPHI1 ONBX ONB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNHI1 ONBX ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHI2 ONBHI ONBX VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNHI2 ONBHI ONBX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBF1 ONB ONH ONBF VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBF2 ONBF ONBHI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL1 ONB VDDA ONBN1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL2 ONBN1 VDDA ONBN2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL3 ONBN2 VDDA ONBN3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL4 ONBN3 VDDA ONBN4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL5 ONBN4 VDDA ONBN5 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBL6 ONBN5 VDDA ONBN6 VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNONBS ONBN6 ONH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCONB ONB VDDA sky130_fd_pr__cap_mim_m3_1 W=40 L=40

* ONB rises through a short switch and a limiter, once ON has fallen past the
* detector and released both pull-downs
XPONBS ONB Y ONBP1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPONBL ONBP1 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* open phase, as in bus A's bit
XPZ Z ONB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNZ Z ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO1 OS1 Y VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO2 OS2 ON OS1 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO3 OPEN Z OS2 VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNO1 OPEN Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 OPEN ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO3 OPEN Z VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPKEEP OPEN OPENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNOB OPENB OPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPOB OPENB OPEN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.84 L=1 ad=0.244 as=0.244 pd=2.52 ps=2.52

* open lines clamped to their rails
XNCLAMP ON OPEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCLAMP ONB OPENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* direct hold of both lines while VCCD is low
XNHOLDON ON HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPHOLDONB ONB RUN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bectap_lshift_switchb

.subckt bectap_lshift_hold VCCD RUN HOLD VDDA VSS

* sense, weak so that release needs VCCD near 1.2 V at every corner
* A small gate, because a falling VCCD pulls SENSE below VSS through it.
XNSENSE SENSE VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-up, gated by VCCD itself
* It gives 47 nA at ss, -40 C with VCCD at 0, but only 2.4 nA at ff, 125 C with
* VCCD at 1.98 V, where it is the hold's static current. The diode takes up one
* threshold, and two L = 20 devices stand in for one L = 40.
XPDIODE DIODE DIODE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPUP1 STACK VCCD DIODE VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPUP2 SENSE VCCD STACK VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* keeper, on only while holding: hysteresis of about 0.5 V
XPKEEP KEEP RUN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPKEEPV SENSE VCCD KEEP VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SENSE follows a VDDA ramp before any device conducts
* 25 fF against about 10 fF of gates and junctions on SENSE. More would slow the
* re-assertion, which charges it from the pull-up alone.
XCRAMP SENSE VDDA sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5

* outputs: RUN drives the cut devices, HOLD the hold devices, eighteen of each
* The first inverter trips low, near 1 V, so that a weak pull-up soon asserts it.
XNRUN RUN SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRUN RUN SENSE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNHOLD HOLD RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPHOLD HOLD RUN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bectap_lshift_hold

.subckt bectap_lshift D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 Q3 Q4 Q5 QB0 QB1 QB2 QB3 QB4 QB5
+ OPEN0 OPEN1 OPEN2 OPEN3 OPEN4 OPENB0 OPENB1 OPENB2 OPENB3 OPENB4
+ DT0 DT1 DT2 DT3 DT4 DT5 DT6 QT0 QT1 QT2 QT3 QT4 QT5 QT6 QTB0 QTB1 QTB2 QTB3 QTB4 QTB5 QTB6
+ DS0 DS1 DS2 DS3 DSP QS0 QS1 QS2 QS3 QSP QSB0 QSB1 QSB2 QSB3 QSPB
+ OPENS0 OPENS1 OPENS2 OPENS3 OPENSP OPENSB0 OPENSB1 OPENSB2 OPENSB3 OPENSPB
+ VCCD VDDA VSS

* switch bits: sel[3:0], byp
XBIT0 D0 Q0 QB0 OPEN0 OPENB0 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT1 D1 Q1 QB1 OPEN1 OPENB1 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT2 D2 Q2 QB2 OPEN2 OPENB2 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT3 D3 Q3 QB3 OPEN3 OPENB3 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT4 D4 Q4 QB4 OPEN4 OPENB4 RUN HOLD VCCD VDDA VSS bectap_lshift_switch

* bus B's channel bits, slow, and its path bit, as bus A's
XBITS0 DS0 QS0 QSB0 OPENS0 OPENSB0 RUN HOLD VCCD VDDA VSS bectap_lshift_switchb
XBITS1 DS1 QS1 QSB1 OPENS1 OPENSB1 RUN HOLD VCCD VDDA VSS bectap_lshift_switchb
XBITS2 DS2 QS2 QSB2 OPENS2 OPENSB2 RUN HOLD VCCD VDDA VSS bectap_lshift_switchb
XBITS3 DS3 QS3 QSB3 OPENS3 OPENSB3 RUN HOLD VCCD VDDA VSS bectap_lshift_switchb
XBITSP DSP QSP QSPB OPENSP OPENSPB RUN HOLD VCCD VDDA VSS bectap_lshift_switch

* buf_en, fast
XBIT5 D5 Q5 QB5 RUN HOLD VCCD VDDA VSS bectap_lshift_bit

* trim code, static and fast, held at code 0 while VCCD is low
XBITT0 DT0 QT0 QTB0 RUN HOLD VCCD VDDA VSS bectap_lshift_bit
XBITT1 DT1 QT1 QTB1 RUN HOLD VCCD VDDA VSS bectap_lshift_bit
XBITT2 DT2 QT2 QTB2 RUN HOLD VCCD VDDA VSS bectap_lshift_bit
XBITT3 DT3 QT3 QTB3 RUN HOLD VCCD VDDA VSS bectap_lshift_bit
XBITT4 DT4 QT4 QTB4 RUN HOLD VCCD VDDA VSS bectap_lshift_bit
XBITT5 DT5 QT5 QTB5 RUN HOLD VCCD VDDA VSS bectap_lshift_bit
XBITT6 DT6 QT6 QTB6 RUN HOLD VCCD VDDA VSS bectap_lshift_bit

XHOLD VCCD RUN HOLD VDDA VSS bectap_lshift_hold

* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 over field
* RUN and HOLD run 360 um along the eighteen bits
CWRUN RUN VSS 36f
CWHOLD HOLD VSS 36f
.ends bectap_lshift
