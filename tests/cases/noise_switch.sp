* bectap noise known answer: 10 kohm through one closed transmission gate

* Source at the bandgap's level
vin node 0 dc 1.2 ac 1
rsrc node sw 10k

* Closed gate at the mux's sizes, its well on the signal as in a closed channel
xswn sw gate out 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswp sw gateb out sw sky130_fd_pr__pfet_g5v0d10v5 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
vgate gate 0 {vdd}
vgateb gateb 0 0

* Noise probes, one per device: 1 Gohm beside a few hundred ohms loads nothing
rprobe_n sw out 1g
rprobe_p sw out 1g

.control
set sqrnoise
op
let temp_c = @rsrc[temp]
let source_ohm = @rsrc[resistance]
let gds_n = @m.xswn.msky130_fd_pr__nfet_g5v0d10v5[gds]
let gds_p = @m.xswp.msky130_fd_pr__pfet_g5v0d10v5[gds]
let probe_n = @rprobe_n[resistance]
let probe_p = @rprobe_p[resistance]
let f_low = 10
let f_high = 1e6
echo "temp_c $&temp_c" > noise_setup.txt
echo "source rsrc $&source_ohm" >> noise_setup.txt
echo "band $&f_low $&f_high" >> noise_setup.txt
echo "switch m.xswn.msky130_fd_pr__nfet_g5v0d10v5 rprobe_n $&probe_n $&gds_n" >> noise_setup.txt
echo "switch m.xswp.msky130_fd_pr__pfet_g5v0d10v5 rprobe_p $&probe_p $&gds_p" >> noise_setup.txt

noise v(out) vin dec 20 $&f_low $&f_high 1
set filetype=ascii
write noise_totals.raw
.endc
