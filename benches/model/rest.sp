* bectap model extraction: STAGE1 of a buffer long off, against the pad

.include port.spice

* Supplies, with the reference and the buffer off
VDDA vdda 0 {vdd}
IREF vdda iref 0
VEN en 0 0
VENB enb 0 {vdd}

* BUS parked at VSS, as it is at every wake
VIN inp 0 0

XBIAS iref vbp en enb vdda 0 bectap_bias
XBUF inp padi padi vbp en enb 0 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 bectap_buffer
XPROT pad padi vdda 0 bectap_protect
CWPADI padi 0 15f
CWVBP vbp 0 10f

* Pad at eleven equal steps from VSS to VDDA, the points of the model's table
VPOINT point 0 0
BPAD pad 0 V = {vdd} * v(point) / 11

.control
save v(point) v(padi) v(xbuf.stage1)
dc VPOINT 0 11 1
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rest.dat v(point) v(padi) v(xbuf.stage1)
.endc
.end
