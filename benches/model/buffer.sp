* bectap model extraction: buffer in unity gain with its bank, protection and tester

.include port.spice

* Supplies and reference
VDDA vdda 0 {vdd}
IREF vdda iref 5u

* Enable, high at the start, low from 17 to 22 us
VEN en 0 PWL(0 {vdd} 17u {vdd} 17.01u 0 22u 0 22.01u {vdd})
VENB enb 0 PWL(0 0 17u 0 17.01u {vdd} 22u {vdd} 22.01u 0)

* Input: a 0.5 V step down and up, a 10 mV step, then 0.2 V for the wake and 0 V for the floor
* The source stands for a closed channel, 1 kohm from a stiff node.
VSIG sig 0 PWL(0 0.7 2u 0.7 2.01u 0.2 8u 0.2 8.01u 0.7 14u 0.7 14.01u 0.71
+ 20u 0.71 20.01u 0.2 27u 0.2 27.01u 0 32u 0)
RSIG sig inp 1k

* Buffer and its bank, as in the top level
XBIAS iref vbp en enb vdda 0 bectap_bias
XBUF inp padi padi vbp en enb vdda 0 bectap_buffer
XPROT pad padi vdda 0 bectap_protect
CWPADI padi 0 15f
CWVBP vbp 0 10f

* Tester, which forces the pad to VDDA - 0.3 V while the buffer is off
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg
VFORCE force 0 {vdd - 0.3}
SFORCE force tester relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRELAY relay 0 PWL(0 0 17u 0 17.01u 1 22u 1 22.01u 0)

.control
save v(inp) v(padi) v(tester)
tran 2n 32u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata buffer.dat v(inp) v(padi) v(tester)
.endc
.end
