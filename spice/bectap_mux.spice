* bectap mux: eight T-switches onto two buses, the bypass and path switches, the parks and the guard

* Junction areas assume the fold given on each line, with 0.29 um of diffusion past
* the gate on every side: ad = as = 0.29 W. One finger gives pd = ps = 2 W + 0.58.
* An even fold nf puts the first-named terminal on the inner strips, so its
* perimeter is W + 0.58 nf and the outer side's is W + 2 W/nf + 0.58 nf.
*
* Every switched n-well carries the kit's n-well to substrate diode, because the
* PMOS model stops at its body terminal and would miss the well's own leakage.
* At 125 C it is 0.31 pA/um2 and 0.89 pA/um, which the selected input supplies.

.subckt bectap_mux_tswitch IN BUS GUARD ON ONB OPEN OPENB VDDA VSS params: lbus=0.5

* input side, IN on the inner strips
* NMOS 10 um covers the bottom of the range. Every input has two of these halves
* open when the port is disabled, so L = 0.6 holds each to 1.3 nA at 1.98 V and
* 125 C, where L = 0.5 leaks 2.7 nA. The PMOS in its own well carries the top and
* the middle (fold 8).
XNA IN ON MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.6 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPA IN ONB MID WELL sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64

* bus side, BUS on the inner strips
* A bus that carries a node puts the whole node voltage across the open channels'
* bus-side halves. The raised guard keeps their NMOS gates under the source, but a
* node at VDDA leaves the PMOS at zero gate drive, so it takes L = 0.8, where it
* leaks 0.09 nA against 0.54 nA at L = 0.5 (ff, 125 C). The bypass's peak is on the
* NMOS, which stays at L = 0.5 on bus A. Bus B's NMOS take lbus = 0.8: an input that
* BUSB joins feeds bus B's three open halves, 0.5 nA each at 1.8 V and 125 C.
XNB BUS ON MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L={lbus} nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPB BUS ONB MID WELL sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.8 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64

* shunt to the guard while open
* It only carries the input side's off leakage, so minimum width will do. Its gate
* is the open phase, which rises only after the series gates have stopped.
XNS MID OPEN GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well follows the signal while closed
* XPW shares the slow ONB and runs as a follower from the well, so the well comes
* down from VDDA at the gate's slope. XNW holds the well at MID below a PMOS
* threshold, where XPW cannot. A wide XNW would dump the well's 0.3 pF into the
* input as soon as ON passed its threshold, so it is long and weak.
XNW WELL ON MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPW WELL ONB MID WELL sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* well to VDDA while open, in a VDDA well of its own
* Its gate is the open phase. Narrow and long, so the well climbs in about 100 ns
* and couples little through the input's p+ junction.
XPU WELL OPENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* switched well, 24 x 14 um around both PMOS and the tie
XDW VSS WELL sky130_fd_pr__model__parasitic__diode_ps2nw area=336 perim=76
.ends bectap_mux_tswitch

.subckt bectap_mux IN0 IN1 IN2 IN3 BUS PADI ON0 ON0B ON1 ON1B ON2 ON2B ON3 ON3B
+ BYP BYPB OPEN0 OPEN1 OPEN2 OPEN3 OPENP OPENB0 OPENB1 OPENB2 OPENB3 OPENBP EN ENB
+ BUSB PADSI SON0 SON0B SON1 SON1B SON2 SON2B SON3 SON3B PON PONB
+ SOPEN0 SOPEN1 SOPEN2 SOPEN3 POPEN SOPENB0 SOPENB1 SOPENB2 SOPENB3 POPENB VDDA VSS

* channels
XT0 IN0 BUS GUARD ON0 ON0B OPEN0 OPENB0 VDDA VSS bectap_mux_tswitch
XT1 IN1 BUS GUARD ON1 ON1B OPEN1 OPENB1 VDDA VSS bectap_mux_tswitch
XT2 IN2 BUS GUARD ON2 ON2B OPEN2 OPENB2 VDDA VSS bectap_mux_tswitch
XT3 IN3 BUS GUARD ON3 ON3B OPEN3 OPENB3 VDDA VSS bectap_mux_tswitch

* bypass, BUS on the inner strips
* Same sizes as a channel gate, so the bypass takes a third of the switch budget.
XNP BUS BYP PADI VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPP BUS BYPB PADI WELLB sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64
* well ties as in a channel, for the same coupling
XNQ WELLB BYP BUS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPQ WELLB BYPB BUS WELLB sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR WELLB OPENBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bypass well, 12 x 14 um
XDWB VSS WELLB sky130_fd_pr__model__parasitic__diode_ps2nw area=168 perim=52

* BUS parked at VSS while every path is open
* A closing channel then charges BUS from below as a follower of its slow ON, and
* never shares an old value with its input. One device per phase in series, so
* the park is on only when all five are open. L = 1 keeps the off device's leak
* at 1.8 V near 20 pA at 125 C, and the stack still empties 0.6 pF in 20 ns.
XNK1 BUS OPEN0 PARK1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK2 PARK1 OPEN1 PARK2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK3 PARK2 OPEN2 PARK3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK4 PARK3 OPEN3 PARK4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNK5 PARK4 OPENP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* guard follows PADI in a buffered read
* The guard carries a few nA at most, so small gates are enough.
XNG PADI EN GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG PADI ENB GUARD VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH GUARD ENB REST VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* guard's rest, lifted by leakage
* With the port disabled or in bypass, the off halves from the higher nodes charge
* REST until the halves into lower nodes and XND take their current, about 0.12 V at
* ff, 125 C with the nodes at their levels. Every off NMOS half from a node above REST
* then has its gate below its source. XND caps REST near a threshold after a read.
XND REST REST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bus B channels
* Each input meets both buses at its own wire, so a Kelvin read of a bypassed
* input carries none of the forced current. The shunts share bus A's guard, which
* keeps bus B's open halves off an input that the buffer reads.
XS0 IN0 BUSB GUARD SON0 SON0B SOPEN0 SOPENB0 VDDA VSS bectap_mux_tswitch lbus=0.8
XS1 IN1 BUSB GUARD SON1 SON1B SOPEN1 SOPENB1 VDDA VSS bectap_mux_tswitch lbus=0.8
XS2 IN2 BUSB GUARD SON2 SON2B SOPEN2 SOPENB2 VDDA VSS bectap_mux_tswitch lbus=0.8
XS3 IN3 BUSB GUARD SON3 SON3B SOPEN3 SOPENB3 VDDA VSS bectap_mux_tswitch lbus=0.8

* path switch to PADS, BUSB on the inner strips
* It closes onto the parked BUSB before any bus B channel and stays closed through
* every change, so the park empties the tester's 20 pF without touching an input.
* Sized as the bypass switch, for the same resistance budget.
XNPS BUSB PON PADSI VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPPS BUSB PONB PADSI WELLS sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64
XNQS WELLS PON BUSB VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPQS WELLS PONB BUSB WELLS sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRS WELLS POPENB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* path well, 12 x 14 um
XDWS VSS WELLS sky130_fd_pr__model__parasitic__diode_ps2nw area=168 perim=52

* BUSB parked at VSS while every bus B channel is open
* The park must empty 20 pF from VDDA through the path within bus B's break at ss,
* 125 C and 3.0 V, about 100 ns a time constant with W = 8. L = 1 keeps the one off
* device near 0.1 nA at 1.98 V and 125 C, which the joined input supplies.
XNKS1 BUSB SOPEN0 PARKS1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNKS2 PARKS1 SOPEN1 PARKS2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNKS3 PARKS2 SOPEN2 PARKS3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNKS4 PARKS3 SOPEN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads, estimated at 0.1 fF/um of minimum-width metal 2 over field
* GUARD runs 400 um along the eight shunts
CWGUARD GUARD VSS 40f
.ends bectap_mux
