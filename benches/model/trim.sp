* bectap model extraction: buffer and bank in unity gain over trim codes of both signs

.include port.spice

* Supplies, reference and enable
VDDA vdda 0 {vdd}
IREF vdda iref 5u
VEN en 0 {vdd}
VENB enb 0 0

* Input at mid range through the source resistance
VIN node 0 0.7
RIN node inp 10k

* Trim lines from one code, TRIM6 the sign and TRIM0 to TRIM5 the magnitude
* The half added before each floor keeps a code a hair off its integer on its own bit.
VCODE code 0 0
.func trimbit(c, w) {floor((abs(c) + 0.5) / w) - 2 * floor((abs(c) + 0.5) / (2 * w))}
BT0 t0 0 V = {vdd} * trimbit(v(code), 1)
BT1 t1 0 V = {vdd} * trimbit(v(code), 2)
BT2 t2 0 V = {vdd} * trimbit(v(code), 4)
BT3 t3 0 V = {vdd} * trimbit(v(code), 8)
BT4 t4 0 V = {vdd} * trimbit(v(code), 16)
BT5 t5 0 V = {vdd} * trimbit(v(code), 32)
BT6 t6 0 V = {vdd} * u(-0.5 - v(code))
BTB0 tb0 0 V = {vdd} - v(t0)
BTB1 tb1 0 V = {vdd} - v(t1)
BTB2 tb2 0 V = {vdd} - v(t2)
BTB3 tb3 0 V = {vdd} - v(t3)
BTB4 tb4 0 V = {vdd} - v(t4)
BTB5 tb5 0 V = {vdd} - v(t5)
BTB6 tb6 0 V = {vdd} - v(t6)

* Buffer and bank, wired as in the top level
XBIAS iref vbp en enb vdda 0 bectap_bias
XBUF inp padi padi vbp en enb 0 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdda 0
+ bectap_buffer
CWPADI padi 0 15f
CWVBP vbp 0 10f

* Tester's 1 Mohm, the only DC load on PADI
RLOAD padi 0 1meg

.control
save v(code) v(inp) v(padi) v(vbp) v(t6) v(t5) v(t0)
dc VCODE -63 63 7
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata trim.dat v(code) v(inp) v(padi) v(vbp) v(t6) v(t5) v(t0)
.endc
.end
