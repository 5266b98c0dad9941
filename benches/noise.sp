* bectap noise: read-path noise of a buffered read of IN0 at 1.2 V, 10 Hz to 1 MHz

.include ../spice/bectap.spice

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes behind their 10 kohm sources, IN0 is the noise input
VN0 node0 0 dc 1.2 ac 1
RIN0 node0 in0 10k
VN1 node1 0 0.9
RIN1 node1 in1 10k
VN2 node2 0 0.6
RIN2 node2 in2 10k
VN3 node3 0 {vccd}
RIN3 node3 in3 10k

* Buffered read of IN0, controls held
VSEL0 sel0 0 {vccd}
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VBYP byp 0 0
VBUFEN bufen 0 {vccd}

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 byp bufen
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

* Bus B open
VSELB0 selb0 0 0
VSELB1 selb1 0 0
VSELB2 selb2 0 0
VSELB3 selb3 0 0
VPATHB pathb 0 0

* Trim code 0, the untrimmed buffer
VTRIM0 trim0 0 0
VTRIM1 trim1 0 0
VTRIM2 trim2 0 0
VTRIM3 trim3 0 0
VTRIM4 trim4 0 0
VTRIM5 trim5 0 0
VTRIM6 trim6 0 0

* Tester
RPAD pad tester 100
CPAD tester 0 20p

* Tester's voltmeter on PADS: 100 ohm, 20 pF and 100 Mohm
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg
RTESTER tester 0 1meg

* Noise probes, one across each device of the closed T-switch
* 1 Gohm beside a few hundred ohms of switch loads nothing. The script scales
* each probe's noise to 4kT gds of its device, since the PDK's channel noise of a
* fully-on g5v0d10v5 device at VDS = 0 is low or negative.
RPROBE_NA in0 xdut.xmux.xt0.mid 1g
RPROBE_PA in0 xdut.xmux.xt0.mid 1g
RPROBE_NB xdut.bus xdut.xmux.xt0.mid 1g
RPROBE_PB xdut.bus xdut.xmux.xt0.mid 1g

* and one across the closed power-down switch in M6's source
RPROBE_S xdut.xbuf.sink 0 1g

.control
set sqrnoise
op

* Buffered read in place
let padi_error = abs(v(xdut.padi) - v(node0))
let gate_on = v(xdut.on0)
if (padi_error > 0.02) | (gate_on < 0.9 * v(vdda))
  echo "fail PADI is $&padi_error V from IN0 and the IN0 gate at $&gate_on V" > noise_setup.txt
  quit
end

* What the script needs
let temp_c = @rin0[temp]
let source_ohm = @rin0[resistance]
let f_low = 10
let f_high = 1e6
echo "temp_c $&temp_c" > noise_setup.txt
echo "source rin0 $&source_ohm" >> noise_setup.txt
echo "band $&f_low $&f_high" >> noise_setup.txt
let gds = @m.xdut.xmux.xt0.xna.msky130_fd_pr__nfet_g5v0d10v5[gds]
let probe = @rprobe_na[resistance]
echo "switch m.xdut.xmux.xt0.xna.msky130_fd_pr__nfet_g5v0d10v5 rprobe_na $&probe $&gds" >> noise_setup.txt
let gds = @m.xdut.xmux.xt0.xpa.msky130_fd_pr__pfet_g5v0d10v5[gds]
let probe = @rprobe_pa[resistance]
echo "switch m.xdut.xmux.xt0.xpa.msky130_fd_pr__pfet_g5v0d10v5 rprobe_pa $&probe $&gds" >> noise_setup.txt
let gds = @m.xdut.xmux.xt0.xnb.msky130_fd_pr__nfet_g5v0d10v5[gds]
let probe = @rprobe_nb[resistance]
echo "switch m.xdut.xmux.xt0.xnb.msky130_fd_pr__nfet_g5v0d10v5 rprobe_nb $&probe $&gds" >> noise_setup.txt
let gds = @m.xdut.xmux.xt0.xpb.msky130_fd_pr__pfet_g5v0d10v5[gds]
let probe = @rprobe_pb[resistance]
echo "switch m.xdut.xmux.xt0.xpb.msky130_fd_pr__pfet_g5v0d10v5 rprobe_pb $&probe $&gds" >> noise_setup.txt
let gds = @m.xdut.xbuf.xmoffs.msky130_fd_pr__nfet_g5v0d10v5[gds]
let probe = @rprobe_s[resistance]
echo "switch m.xdut.xbuf.xmoffs.msky130_fd_pr__nfet_g5v0d10v5 rprobe_s $&probe $&gds" >> noise_setup.txt

* KLU can't run .noise, so the default sparse solver must stay
noise v(tester) vn0 dec 20 $&f_low $&f_high 1
set filetype=ascii
write noise_totals.raw
.endc
.end
