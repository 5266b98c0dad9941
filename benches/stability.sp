* bectap stability: buffer loop gain in place by Tian's method, and C at M6's gate

.param cpad=30p vcm=0.2
.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Controls: buffered read of IN0
VSEL0 sel0 0 {vccd}
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VBYP byp 0 0
VBUFEN bufen 0 {vccd}

* Nodes through the source resistance, IN0 at the row's vcm
VN0 node0 0 {vcm}
VN1 node1 0 0.9
VN2 node2 0 0.6
VN3 node3 0 {vccd}
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Trim code 0, the untrimmed buffer
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0

* Port wired as in the top level, but with the loop opened at INN
XIBUF0 sel0 0 0 vccd vccd d0 sky130_fd_sc_hd__buf_2
XIBUF1 sel1 0 0 vccd vccd d1 sky130_fd_sc_hd__buf_2
XIBUF2 sel2 0 0 vccd vccd d2 sky130_fd_sc_hd__buf_2
XIBUF3 sel3 0 0 vccd vccd d3 sky130_fd_sc_hd__buf_2
XIBUF4 byp 0 0 vccd vccd d4 sky130_fd_sc_hd__buf_2
XIBUF5 bufen 0 0 vccd vccd d5 sky130_fd_sc_hd__buf_2
XIBUFT0 trim0 0 0 vccd vccd dt0 sky130_fd_sc_hd__buf_2
XIBUFT1 trim1 0 0 vccd vccd dt1 sky130_fd_sc_hd__buf_2
XIBUFT2 trim2 0 0 vccd vccd dt2 sky130_fd_sc_hd__buf_2
XIBUFT3 trim3 0 0 vccd vccd dt3 sky130_fd_sc_hd__buf_2
XIBUFT4 trim4 0 0 vccd vccd dt4 sky130_fd_sc_hd__buf_2
XIBUFT5 trim5 0 0 vccd vccd dt5 sky130_fd_sc_hd__buf_2
XIBUFT6 trim6 0 0 vccd vccd dt6 sky130_fd_sc_hd__buf_2
XIBUFS0 0 0 0 vccd vccd ds0 sky130_fd_sc_hd__buf_2
XIBUFS1 0 0 0 vccd vccd ds1 sky130_fd_sc_hd__buf_2
XIBUFS2 0 0 0 vccd vccd ds2 sky130_fd_sc_hd__buf_2
XIBUFS3 0 0 0 vccd vccd ds3 sky130_fd_sc_hd__buf_2
XIBUFSP 0 0 0 vccd vccd dsp sky130_fd_sc_hd__buf_2
XSHIFT d0 d1 d2 d3 d4 d5 on0 on1 on2 on3 bypon bufon on0b on1b on2b on3b byponb bufonb
+ open0 open1 open2 open3 openp openb0 openb1 openb2 openb3 openbp
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ ds0 ds1 ds2 ds3 dsp son0 son1 son2 son3 pon son0b son1b son2b son3b ponb
+ sopen0 sopen1 sopen2 sopen3 popen sopenb0 sopenb1 sopenb2 sopenb3 popenb vccd vdda 0 bectap_lshift
XMUX in0 in1 in2 in3 bus padi on0 on0b on1 on1b on2 on2b on3 on3b bypon byponb
+ open0 open1 open2 open3 openp openb0 openb1 openb2 openb3 openbp bufon bufonb
+ busb padsi son0 son0b son1 son1b son2 son2b son3 son3b pon ponb
+ sopen0 sopen1 sopen2 sopen3 popen sopenb0 sopenb1 sopenb2 sopenb3 popenb vdda 0 bectap_mux
XBIAS iref vbp bufon bufonb vdda 0 bectap_bias
XBUF bus inn padi vbp bufon bufonb 0 t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 vdda 0 bectap_buffer
XPROT pad padi vdda 0 bectap_protect
XPROTS pads padsi vdda 0 bectap_protect

* Wire loads of the top level on the analog nets
CWBUS bus 0 25f
CWPADI padi 0 15f
CWBUSB busb 0 25f
CWPADSI padsi 0 10f
CWVBP vbp 0 10f

* Tester
RPAD pad tester 100
CPAD tester 0 {cpad}
RLOAD tester 0 1meg

* Bus B open, with the tester's voltmeter on PADS
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg

* Probe between the output and the inverting input
VPROBE padi inn dc 0 ac 0
IPROBE 0 padi dc 0 ac 0

* Gate capacitance of M6
* Both ends of the Cc branch are held at AC ground for this run only, so the
* branch and the Miller effect drop out and the node keeps its own C.
IGATE 0 xbuf.stage1 dc 0 ac 0
CHOLDOUT padi 0 1e-18
CHOLDZERO xbuf.zero 0 1e-18

.control
save v(padi) v(inn) i(VPROBE) v(xbuf.stage1)

* Voltage injection
alter @VPROBE[acmag] = 1
ac dec 20 1 1g
* Current injection
alter @VPROBE[acmag] = 0
alter @IPROBE[acmag] = 1
ac dec 20 1 1g

* Loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(padi) / ac1.v(inn)
let ti = (1 - ac2.i(VPROBE)) / ac2.i(VPROBE)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let freq = real(ac2.frequency)

* Every falling crossing of 0 dB, the worst margin kept
let points = length(loop_db)
let crossings = 0
let pm_worst = 1e9
let ugf_first = 0
let k = 1
while k < points
  let falls = (loop_db[k-1] ge 0) * (loop_db[k] lt 0)
  if falls > 0
    let share = loop_db[k-1] / (loop_db[k-1] - loop_db[k])
    let f_cross = freq[k-1] * (freq[k] / freq[k-1]) ^ share
    let deg_cross = loop_deg[k-1] + share * (loop_deg[k] - loop_deg[k-1])
    let pm_here = 180 + deg_cross
    if pm_here < pm_worst
      let pm_worst = pm_here
    end
    if crossings = 0
      let ugf_first = f_cross
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end

* A loop that starts below unity or away from 0 deg (wrong sign) has no margin
let gain_low = loop_db[0]
let deg_low = loop_deg[0]
let valid = (crossings ge 1) * (gain_low ge 20) * (abs(deg_low) le 45) * (pm_worst lt 1e8)
if valid > 0
  let ugf_mhz = ugf_first / 1e6
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz = $&ugf_mhz"
  echo "dc_gain_db = $&gain_low"
  echo "crossings = $&crossings"
else
  echo "stability: no valid crossing of 0 dB"
  echo "pm_deg = nan"
  echo "ugf_mhz = nan"
end

* M6's gate: C = Im(I/V) / w at 1 MHz with the Cc branch held
alter @IPROBE[acmag] = 0
alter @IGATE[acmag] = 1
alter CHOLDOUT = 1
alter CHOLDZERO = 1
ac lin 1 1meg 1meg
let y_gate = 1 / v(xbuf.stage1)
let cm6_pf = imag(y_gate) / (2 * pi * 1e6) * 1e12
if cm6_pf gt 0
  echo "cm6_pf = $&cm6_pf"
else
  echo "stability: gate admittance is not capacitive"
  echo "cm6_pf = nan"
end
.endc
.end
