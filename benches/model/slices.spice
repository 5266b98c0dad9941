* bectap model extraction: slices of the port for the block runs, in the top level's port order
* Each places only the shifter bits that its runs move, and holds the other lines
* of the mux, the buffer and its trim at their open levels and code 0.

* Bus B with channel 0's and the path's bits. Bus A is open with its buffer off,
* so its pins and TRIM are left unconnected.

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

* Bus A with channels 0 to 2 and the enable, and the buffer, its bank and its trim
* at code 0. Channel 3, the bypass and bus B stay open, so their pins and TRIM are
* left unconnected.
.subckt bectap_busa_slice VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD PADS IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN
+ SELB0 SELB1 SELB2 SELB3 PATHB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* Control input buffers and bits
XIBUF0 SEL0 VSS VSS VCCD VCCD D0 sky130_fd_sc_hd__buf_2
XIBUF1 SEL1 VSS VSS VCCD VCCD D1 sky130_fd_sc_hd__buf_2
XIBUF2 SEL2 VSS VSS VCCD VCCD D2 sky130_fd_sc_hd__buf_2
XIBUF5 BUFEN VSS VSS VCCD VCCD D5 sky130_fd_sc_hd__buf_2
XHOLD VCCD RUN HOLD VDDA VSS bectap_lshift_hold
XBIT0 D0 ON0 ON0B OPEN0 OPENB0 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT1 D1 ON1 ON1B OPEN1 OPENB1 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT2 D2 ON2 ON2B OPEN2 OPENB2 RUN HOLD VCCD VDDA VSS bectap_lshift_switch
XBIT5 D5 BUFON BUFONB RUN HOLD VCCD VDDA VSS bectap_lshift_bit

* Signal path, channel 3, the bypass and bus B open
XMUX IN0 IN1 IN2 IN3 BUS PADI ON0 ON0B ON1 ON1B ON2 ON2B VSS VDDA
+ VSS VDDA OPEN0 OPEN1 OPEN2 VDDA VDDA OPENB0 OPENB1 OPENB2 VSS VSS BUFON BUFONB
+ BUSB PADSI VSS VDDA VSS VDDA VSS VDDA VSS VDDA VSS VDDA
+ VDDA VDDA VDDA VDDA VDDA VSS VSS VSS VSS VSS VDDA VSS bectap_mux
XBIAS IREF VBP BUFON BUFONB VDDA VSS bectap_bias
XBUF BUS PADI PADI VBP BUFON BUFONB VSS VSS VSS VSS VSS VSS VSS VSS
+ VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VSS bectap_buffer
XPROT PAD PADI VDDA VSS bectap_protect
XPROTS PADS PADSI VDDA VSS bectap_protect

* Wire loads of the top level
CWBUS BUS VSS 25f
CWPADI PADI VSS 15f
CWVBP VBP VSS 10f
CWBUSB BUSB VSS 25f
CWPADSI PADSI VSS 10f
CWON0 ON0 VSS 15f
CWON0B ON0B VSS 15f
CWON1 ON1 VSS 15f
CWON1B ON1B VSS 15f
CWON2 ON2 VSS 15f
CWON2B ON2B VSS 15f
CWEN BUFON VSS 15f
CWENB BUFONB VSS 15f
.ends bectap_busa_slice
