* bectap model extraction: bus B's channel, path switch, park and BUSB's capacitance

.include port.spice

VDDA vdda 0 {vdd}
VHI hi 0 {vdd}

* Node voltage from 0.05 V to VDDA - 0.1 V as the sweep runs from 0 to 1
VSWEEP sweep 0 0.5
BIN node 0 V = 0.05 + v(sweep) * (vdd - 0.15)

* The mux alone with its lines held, bus A open. Ports after PADI: bus A's lines,
* then BUSB, PADSI, SON0 to SON3B, PON, PONB, SOPEN0 to SOPEN3, POPEN, SOPENB0 to
* SOPENB3 and POPENB.

* Bus B's channels 0 and 1 made, the path switch open, IN1 held 10 mV below IN0
* The two channels are alike, so each has half of the resistance between them.
XC node inc1 0 0 busc padic 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 0 hi
+ busbc padsic hi 0 hi 0 0 hi 0 hi 0 hi 0 0 hi hi hi hi hi 0 0 0 vdda 0 bectap_mux
VDC node inc1 10m
CWBUSBC busbc 0 25f

* Channel 0 and the path switch made, PADS held 10 mV below IN0
XP node 0 0 0 busp padip 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 0 hi
+ busbp padsip hi 0 0 hi 0 hi 0 hi hi 0 0 hi hi hi 0 hi 0 0 0 hi vdda 0 bectap_mux
XPROTP padsp padsip vdda 0 bectap_protect
VDP node padsp 10m
CWBUSBP busbp 0 25f
CWPADSIP padsip 0 10f

* Every channel open and the path switch made, so BUSB is parked, with 100 mV on
* PADS and 1 mV on top of it for the admittance
XK 0 0 0 0 busk padik 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 0 hi
+ busbk padsik 0 hi 0 hi 0 hi 0 hi hi 0 hi hi hi hi 0 0 0 0 0 hi vdda 0 bectap_mux
XPROTK padsk padsik vdda 0 bectap_protect
VPK padsk 0 0.1 ac 1m
CWBUSBK busbk 0 25f
CWPADSIK padsik 0 10f

.control
save v(node) i(VDC) i(VDP) i(VPK)
dc VSWEEP 0 1 0.1
let r_pair = 0.01 / abs(i(VDC))
let r_total = 0.01 / abs(i(VDP))
let r_park_path = 0.1 / abs(i(VPK))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata busb_law.dat v(node) r_pair r_total r_park_path
ac lin 3 0.5meg 1meg
let y_real = -real(i(VPK)) / 1m
let y_imag = -imag(i(VPK)) / 1m
wrdata busb_ac.dat y_real y_imag
.endc
.end
