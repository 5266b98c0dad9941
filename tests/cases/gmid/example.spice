* example block for the sizing-sheet tests
.subckt example inp out vdda vss
XM1A n1 inp tail vdda sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1B n1 inp tail vdda sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=20.58
XM6 out n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second stage
.ends example
.subckt other a b
XM7 a b a a sky130_fd_pr__nfet_g5v0d10v5 W=99 L=9
.ends other
