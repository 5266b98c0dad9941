* bectap protect: series resistor and secondary diodes behind the pad

.subckt bectap_protect PAD PADI VDDA VSS

* series resistor, 400 ohm at typical (head 115 ohm, body 114 ohm/um)
* It limits the secondary diodes to about 20 mA while the pad's primary clamp
* holds 8 V, and isolates the pad capacitance from the buffer.
XRS PAD PADI VSS sky130_fd_pr__res_high_po W=2.85 L=2.25

* secondary diodes, 12 x 2 um stripes
* The long side carries the current, and the small area keeps their leakage near
* 1.4 nA at 125 C.
* The kit's cards divide a series resistance of rs_int x 1e-12 by an area that
* ngspice takes in um2, which leaves about 1e-11 ohm. That pumps microamps of
* false current into PADI in a transient, so rs_int is given here in ohm um2.
XDUP PADI VDDA sky130_fd_pr__diode_pd2nw_05v5 area=24 perim=28 rs_int=600
XDDN VSS PADI sky130_fd_pr__diode_pw2nd_05v5 area=24 perim=28 rs_int=981
.ends bectap_protect
