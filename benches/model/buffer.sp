* bectap model extraction: buffer in unity gain with its bank, protection and tester

.include port.spice

* Supplies and reference
VDDA vdda 0 {vdd}
IREF vdda iref 5u

* Enable, low from 22 to 27 us and from 60 to 95 us
VEN en 0 PWL(0 {vdd} 22u {vdd} 22.01u 0 27u 0 27.01u {vdd} 60u {vdd} 60.01u 0 95u 0 95.01u {vdd})
VENB enb 0 PWL(0 0 22u 0 22.01u {vdd} 27u {vdd} 27.01u 0 60u 0 60.01u {vdd} 95u {vdd} 95.01u 0)

* Input: 0.5 V down at 2 us and up at 10 us, 10 mV up at 18 us, 0.2 V for the first wake,
* 0 V from 45 us for the floor, then 0.2 V for the second wake
* Each phase is long enough for a buffer at a quarter of the designed slew rate.
* The source stands for a closed channel, 1 kohm from a stiff node.
VSIG sig 0 PWL(0 0.7 2u 0.7 2.01u 0.2 10u 0.2 10.01u 0.7 18u 0.7 18.01u 0.71
+ 22u 0.71 22.01u 0.2 45u 0.2 45.01u 0 60u 0 60.01u 0.2)
RSIG sig inp 1k

* Bypass gate, which holds STAGE1 at VSS, on from 60.1 to 94.5 us as the controller
* would make and open a bypass inside the second disable
* The hold is weak and discharges Cc, so a buffer with four times the Cc needs most
* of that time to bring STAGE1 within 50 mV of VSS.
VBYP byp 0 PWL(0 0 60.1u 0 60.11u {vdd} 94.5u {vdd} 94.51u 0)

* Buffer and its bank, as in the top level
XBIAS iref vbp en enb vdda 0 bectap_bias
XBUF inp padi padi vbp en enb byp 0 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda vdda vdda 0 bectap_buffer
XPROT pad padi vdda 0 bectap_protect
CWPADI padi 0 15f
CWVBP vbp 0 10f

* Tester, which forces the pad to VDDA - 0.3 V, then 0.3 V, while the buffer is off
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg
VFORCE force 0 PWL(0 {vdd - 0.3} 59u {vdd - 0.3} 59.01u 0.3)
SFORCE force tester relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRELAY relay 0 PWL(0 0 22u 0 22.01u 1 27u 1 27.01u 0 60u 0 60.01u 1 95u 1 95.01u 0)

.control
save v(inp) v(padi) v(tester) v(xbuf.stage1)
* The fastest figures are the slew, read over 20 ns, and the small step's rise of
* about 0.3 us, which the loop fit reads on a 10 ns grid.
tran 2n 105u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata buffer.dat v(inp) v(padi) v(tester) v(xbuf.stage1)
.endc
.end
