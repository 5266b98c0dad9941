* bectap model extraction: bus B alone, in the top level's port order
* Only the bits that the block runs move are placed, channel 0's and the path's.
* Bus A is open with its buffer off, so its pins and TRIM are left unconnected.

.subckt bectap_busb_slice VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD PADS IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN
+ SELB0 SELB1 SELB2 SELB3 PATHB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* Control input buffers and bits
XIBUFS0 SELB0 VSS VSS VCCD VCCD DS0 sky130_fd_sc_hd__buf_2
XIBUFSP PATHB VSS VSS VCCD VCCD DSP sky130_fd_sc_hd__buf_2
XHOLD VCCD RUN HOLD VDDA VSS bectap_lshift_hold
XBITS0 DS0 SON0 SON0B SOPEN0 SOPENB0 RUN HOLD VCCD VDDA VSS bectap_lshift_switchb
XBITSP DSP PON PONB POPEN POPENB RUN HOLD VCCD VDDA VSS bectap_lshift_switch

* Bus A open, and bus B's other channels open
XMUX IN0 IN1 IN2 IN3 BUS PADI VSS VDDA VSS VDDA VSS VDDA VSS VDDA
+ VSS VDDA VDDA VDDA VDDA VDDA VDDA VSS VSS VSS VSS VSS VSS VDDA
+ BUSB PADSI SON0 SON0B VSS VDDA VSS VDDA VSS VDDA PON PONB
+ SOPEN0 VDDA VDDA VDDA POPEN SOPENB0 VSS VSS VSS POPENB VDDA VSS bectap_mux
XPROT PAD PADI VDDA VSS bectap_protect
XPROTS PADS PADSI VDDA VSS bectap_protect

* Wire loads of the top level
CWBUS BUS VSS 25f
CWPADI PADI VSS 15f
CWBUSB BUSB VSS 25f
CWPADSI PADSI VSS 10f
CWSON0 SON0 VSS 15f
CWSON0B SON0B VSS 15f
CWPON PON VSS 15f
CWPONB PONB VSS 15f
.ends bectap_busb_slice
