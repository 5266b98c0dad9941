* bectap model extraction: switch, bypass, park and protection resistances

.include port.spice

VDDA vdda 0 {vdd}
VHI hi 0 {vdd}

* Node voltage from 0.05 V to VDDA - 0.1 V as the sweep runs from 0 to 1
VSWEEP sweep 0 0.5
BIN node 0 V = 0.05 + v(sweep) * (vdd - 0.15)

* Channel 1 made, BUS held 10 mV below IN1
XA 0 node 0 0 busa 0 0 hi hi 0 0 hi 0 hi 0 hi
+ hi 0 hi hi hi 0 hi 0 0 0 hi 0
+ sb1 ssi1 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 vdda 0 bectap_mux
VDA node busa 10m

* Channel 1 and the bypass made, PADI held 10 mV below IN1
XB 0 node 0 0 busb padib 0 hi hi 0 0 hi 0 hi hi 0
+ hi 0 hi hi 0 0 hi 0 0 hi 0 hi
+ sb2 ssi2 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 vdda 0 bectap_mux
VDB node padib 10m

* Channel 1's NMOS as a follower: ON swept, ONB off, IN1 high, 1 uA out of BUS
BGATE gate 0 V = v(sweep) * vdd
VINF inf 0 2.0
XF 0 inf 0 0 busf 0 0 hi gate hi 0 hi 0 hi 0 hi
+ hi 0 hi hi hi 0 hi 0 0 0 hi 0
+ sb3 ssi3 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 vdda 0 bectap_mux
IF busf 0 1u

* Every path open, so BUS is parked, with 100 mV on BUS
XC 0 0 0 0 busc 0 0 hi 0 hi 0 hi 0 hi 0 hi
+ hi hi hi hi hi 0 0 0 0 0 hi 0
+ sb4 ssi4 0 hi 0 hi 0 hi 0 hi 0 hi hi hi hi hi hi 0 0 0 0 0 vdda 0 bectap_mux
VBC busc 0 0.1

* Protection resistor, 10 mV across it at 0.7 V
XP padp padip vdda 0 bectap_protect
VPP padp 0 0.7
VPI padp padip 10m

.control
dc VSWEEP 0 1 0.02
let r_channel = 0.01 / abs(i(VDA))
let r_path = 0.01 / abs(i(VDB))
let r_park = 0.1 / abs(i(VBC))
let r_protect = 0.01 / abs(i(VPI))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata switch.dat v(node) r_channel r_path r_park r_protect v(gate) v(busf)
.endc
.end
