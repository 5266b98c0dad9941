* bectap mux: four T-switches, the bypass switch and the guard

* Junction areas assume the fold given on each line, with 0.29 um of diffusion past
* the gate on every side: ad = as = 0.29 W. One finger gives pd = ps = 2 W + 0.58.
* An even fold nf puts the first-named terminal on the inner strips, so its
* perimeter is W + 0.58 nf and the outer side's is W + 2 W/nf + 0.58 nf.
*
* Every switched n-well carries the kit's n-well to substrate diode, because the
* PMOS model stops at its body terminal and would miss the well's own leakage.
* At 125 C it is 0.31 pA/um2 and 0.89 pA/um, which the selected input supplies.

.subckt bectap_mux_tswitch IN BUS GUARD ON ONB VDDA VSS

* input side, IN on the inner strips
* NMOS 10 um covers the bottom of the range, and off it leaks about 2 nA at 1.4 V
* and 125 C. The PMOS in its own well carries the top and the middle (fold 8).
XNA IN ON MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPA IN ONB MID WELL sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64

* bus side, BUS on the inner strips
XNB BUS ON MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPB BUS ONB MID WELL sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64

* shunt to the guard while open
* It only carries the input side's off leakage, so minimum width will do.
XNS MID ONB GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well follows the signal while closed
* Below about 1 V neither PMOS inverts, so the whole ONB edge couples through
* their 80 um2 of gate into the well (about 0.15 pF against 0.13 pF of junction).
* XNW at 8 um (near 400 ohm) holds the well within 0.1 V of MID during a 3 ns edge,
* so that no p+ junction forward-biases into the signal. XPW does the same at the
* top of the range, where XNW is weak.
XNW WELL ON MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPW WELL ONB MID WELL sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* well to VDDA while open, in a VDDA well of its own
* 4 um holds the well at VDDA against the rising ONB edge.
XPU WELL ON VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switched well, 24 x 14 um around both PMOS and the tie
XDW VSS WELL sky130_fd_pr__model__parasitic__diode_ps2nw area=336 perim=76
.ends bectap_mux_tswitch

.subckt bectap_mux IN0 IN1 IN2 IN3 BUS PADI ON0 ON0B ON1 ON1B ON2 ON2B ON3 ON3B
+ BYP BYPB EN ENB VDDA VSS

* channels
XT0 IN0 BUS GUARD ON0 ON0B VDDA VSS bectap_mux_tswitch
XT1 IN1 BUS GUARD ON1 ON1B VDDA VSS bectap_mux_tswitch
XT2 IN2 BUS GUARD ON2 ON2B VDDA VSS bectap_mux_tswitch
XT3 IN3 BUS GUARD ON3 ON3B VDDA VSS bectap_mux_tswitch

* bypass, BUS on the inner strips
* Same sizes as a channel gate, so the bypass takes a third of the switch budget.
XNP BUS BYP PADI VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16
XPP BUS BYPB PADI WELLB sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.64
* well ties as in a channel, for the same coupling
XNQ WELLB BYP BUS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPQ WELLB BYPB BUS WELLB sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPR WELLB BYP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bypass well, 12 x 14 um
XDWB VSS WELLB sky130_fd_pr__model__parasitic__diode_ps2nw area=168 perim=52

* guard follows PADI in a buffered read
* The guard carries a few nA at most, so small gates are enough.
XNG PADI EN GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG PADI ENB GUARD VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNH GUARD ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load, estimated at 0.1 fF/um of minimum-width metal 2 over field
* GUARD runs 250 um along the four shunts
CWGUARD GUARD VSS 25f
.ends bectap_mux
