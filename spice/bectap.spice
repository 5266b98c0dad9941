* bectap top level
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bectap_lshift.spice
.include bectap_mux.spice
.include bectap_buffer_core.spice
.include bectap_buffer.spice
.include bectap_trim.spice
.include bectap_bias.spice
.include bectap_protect.spice

.subckt bectap VDDA VCCD VSS IN0 IN1 IN2 IN3 PAD PADS IREF SEL0 SEL1 SEL2 SEL3 BYP BUFEN
+ SELB0 SELB1 SELB2 SELB3 PATHB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6

* Control input buffers
XIBUF0 SEL0 VSS VSS VCCD VCCD D0 sky130_fd_sc_hd__buf_2
XIBUF1 SEL1 VSS VSS VCCD VCCD D1 sky130_fd_sc_hd__buf_2
XIBUF2 SEL2 VSS VSS VCCD VCCD D2 sky130_fd_sc_hd__buf_2
XIBUF3 SEL3 VSS VSS VCCD VCCD D3 sky130_fd_sc_hd__buf_2
XIBUF4 BYP VSS VSS VCCD VCCD D4 sky130_fd_sc_hd__buf_2
XIBUF5 BUFEN VSS VSS VCCD VCCD D5 sky130_fd_sc_hd__buf_2
XIBUFS0 SELB0 VSS VSS VCCD VCCD DS0 sky130_fd_sc_hd__buf_2
XIBUFS1 SELB1 VSS VSS VCCD VCCD DS1 sky130_fd_sc_hd__buf_2
XIBUFS2 SELB2 VSS VSS VCCD VCCD DS2 sky130_fd_sc_hd__buf_2
XIBUFS3 SELB3 VSS VSS VCCD VCCD DS3 sky130_fd_sc_hd__buf_2
XIBUFSP PATHB VSS VSS VCCD VCCD DSP sky130_fd_sc_hd__buf_2
XIBUFT0 TRIM0 VSS VSS VCCD VCCD DT0 sky130_fd_sc_hd__buf_2
XIBUFT1 TRIM1 VSS VSS VCCD VCCD DT1 sky130_fd_sc_hd__buf_2
XIBUFT2 TRIM2 VSS VSS VCCD VCCD DT2 sky130_fd_sc_hd__buf_2
XIBUFT3 TRIM3 VSS VSS VCCD VCCD DT3 sky130_fd_sc_hd__buf_2
XIBUFT4 TRIM4 VSS VSS VCCD VCCD DT4 sky130_fd_sc_hd__buf_2
XIBUFT5 TRIM5 VSS VSS VCCD VCCD DT5 sky130_fd_sc_hd__buf_2
XIBUFT6 TRIM6 VSS VSS VCCD VCCD DT6 sky130_fd_sc_hd__buf_2

* Level shifters and VCCD-low hold
XSHIFT D0 D1 D2 D3 D4 D5 ON0 ON1 ON2 ON3 BYPON BUFON ON0B ON1B ON2B ON3B BYPONB BUFONB
+ OPEN0 OPEN1 OPEN2 OPEN3 OPENP OPENB0 OPENB1 OPENB2 OPENB3 OPENBP
+ DT0 DT1 DT2 DT3 DT4 DT5 DT6 T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6
+ DS0 DS1 DS2 DS3 DSP SON0 SON1 SON2 SON3 PON SON0B SON1B SON2B SON3B PONB
+ SOPEN0 SOPEN1 SOPEN2 SOPEN3 POPEN SOPENB0 SOPENB1 SOPENB2 SOPENB3 POPENB
+ VCCD VDDA VSS bectap_lshift

* Signal path
XMUX IN0 IN1 IN2 IN3 BUS PADI ON0 ON0B ON1 ON1B ON2 ON2B ON3 ON3B BYPON BYPONB
+ OPEN0 OPEN1 OPEN2 OPEN3 OPENP OPENB0 OPENB1 OPENB2 OPENB3 OPENBP BUFON BUFONB
+ BUSB PADSI SON0 SON0B SON1 SON1B SON2 SON2B SON3 SON3B PON PONB
+ SOPEN0 SOPEN1 SOPEN2 SOPEN3 POPEN SOPENB0 SOPENB1 SOPENB2 SOPENB3 POPENB VDDA VSS bectap_mux
XBIAS IREF VBP BUFON BUFONB VDDA VSS bectap_bias
XBUF BUS PADI PADI VBP BUFON BUFONB BYPON T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6
+ VDDA VSS bectap_buffer
XPROT PAD PADI VDDA VSS bectap_protect
XPROTS PADS PADSI VDDA VSS bectap_protect

* Wire loads, estimated at 0.1 fF/um of minimum-width metal 2 over field
* BUS runs 250 um along the four T-switches and the bypass switch
CWBUS BUS VSS 25f
* PADI runs 150 um from the buffer and the bypass switch to the protection
CWPADI PADI VSS 15f
* BUSB runs 250 um along bus B's four T-switches and its path switch, and PADSI
* 100 um from the path switch to its protection
CWBUSB BUSB VSS 25f
CWPADSI PADSI VSS 10f
* VBP runs 100 um from the bank to M5 and M7
CWVBP VBP VSS 10f
* Each shifter output runs 150 um to its switch gates
CWON0 ON0 VSS 15f
CWON0B ON0B VSS 15f
CWON1 ON1 VSS 15f
CWON1B ON1B VSS 15f
CWON2 ON2 VSS 15f
CWON2B ON2B VSS 15f
CWON3 ON3 VSS 15f
CWON3B ON3B VSS 15f
CWBYP BYPON VSS 15f
CWBYPB BYPONB VSS 15f
CWEN BUFON VSS 15f
CWENB BUFONB VSS 15f
* Bus B's gate lines run 150 um each
CWSON0 SON0 VSS 15f
CWSON0B SON0B VSS 15f
CWSON1 SON1 VSS 15f
CWSON1B SON1B VSS 15f
CWSON2 SON2 VSS 15f
CWSON2B SON2B VSS 15f
CWSON3 SON3 VSS 15f
CWSON3B SON3B VSS 15f
CWPON PON VSS 15f
CWPONB PONB VSS 15f
* The trim lines are static, and each runs 100 um to the buffer
CWT0 T0 VSS 10f
CWTB0 TB0 VSS 10f
CWT1 T1 VSS 10f
CWTB1 TB1 VSS 10f
CWT2 T2 VSS 10f
CWTB2 TB2 VSS 10f
CWT3 T3 VSS 10f
CWTB3 TB3 VSS 10f
CWT4 T4 VSS 10f
CWTB4 TB4 VSS 10f
CWT5 T5 VSS 10f
CWTB5 TB5 VSS 10f
CWT6 T6 VSS 10f
CWTB6 TB6 VSS 10f
.ends bectap
