* bectap buffer core: input pair, NMOS mirror and tail of the first stage

* Junction areas follow the drawn layout, every device one finger with 0.29 um of
* diffusion past the gate: ad = as = 0.29 W and pd = ps = 2 W + 0.58.

.subckt bectap_buffer_core INP INN STAGE1 VBP ENB VDDA VSS

* tail, 4 uA from the bank's 5 uA diode for 0.57 V/us on Cc. At gm/ID 10 it stays
* saturated with 1.4 V in at ss, -40 C and 3.0 V.
XM5 tail VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* input pair, four segments a side, drawn ABBA over BAAB
* 2 uA a side at gm/ID 15. WL of 75 um2 a segment keeps the pair's sigma near 1 mV.
XM1A mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1B mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1C mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM1D mirror INN tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2A STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2B STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2C STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2D STAGE1 INP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 W=15 L=5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* mirror load, two segments a side, drawn ABBA between dummies
* gm/ID 8 holds its VGS to M6's. At a fixed gm/ID only L shrinks the mirror's Vt
* share of the offset, so L = 16 halves the share that L = 8 gave. Its pole stays
* near 3 MHz, five times the loop's unity gain.
XM3A mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9
XM3B mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9
XM4A STAGE1 mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9
XM4B STAGE1 mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6.16 L=16 ad=1.786 as=1.786 pd=12.9 ps=12.9

* mirror power-down, minimum switch
XMOFFM mirror ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bectap_buffer_core
