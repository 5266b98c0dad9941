* bectap pin load: charge drawn by the port's control pins over a full swing
.option num_threads=1
.include port.spice

VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Nodes
VIN0 in0 0 1.2
VIN1 in1 0 0.9
VIN2 in2 0 0.6
VIN3 in3 0 {vccd}
RPAD pad 0 1meg

* Tester's voltmeter on PADS
* With 1 Mohm alone, the step of PADSI as every bus B switch closes on the four
* inputs at once stops the transient in the protection's diode.
RPADS pads testers 100
CPADS testers 0 20p
RLOADS testers 0 100meg

* Controls, all raised at 100 ns and lowered at 600 ns
.param edge=10n
VSEL0 sel0 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSEL1 sel1 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSEL2 sel2 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSEL3 sel3 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VBYP bypass 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VBUF buf_en 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM0 trim0 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM1 trim1 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM2 trim2 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM3 trim3 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM4 trim4 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM5 trim5 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VTRIM6 trim6 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSELB0 selb0 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSELB1 selb1 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSELB2 selb2 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VSELB3 selb3 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)
VPATHB pathb 0 PWL(0 0 100n 0 {100n+edge} {vccd} 600n {vccd} {600n+edge} 0)

XDUT vdda vccd 0 in0 in1 in2 in3 pad pads iref sel0 sel1 sel2 sel3 bypass buf_en
+ selb0 selb1 selb2 selb3 pathb trim0 trim1 trim2 trim3 trim4 trim5 trim6 bectap

.control
save v(vccd) i(vsel0) i(vsel1) i(vsel2) i(vsel3) i(vbyp) i(vbuf)
+ i(vtrim0) i(vtrim1) i(vtrim2) i(vtrim3) i(vtrim4) i(vtrim5) i(vtrim6)
+ i(vselb0) i(vselb1) i(vselb2) i(vselb3) i(vpathb)
* The edges are breakpoints, and 1 ns between points integrates their charge.
tran 0.1n 1.1u 0 1n

* Each source delivers the charge of its pin, so C = Q / VCCD on either edge.
let swing = v(vccd)[0]
let worst = 0
foreach pin vsel0 vsel1 vsel2 vsel3 vbyp vbuf vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6
+ vselb0 vselb1 vselb2 vselb3 vpathb
  meas tran charge_rise integ i($pin) from=90n to=590n
  meas tran charge_fall integ i($pin) from=590n to=1.09u
  let rise = -charge_rise / swing
  let fall = charge_fall / swing
  let larger = rise
  if fall > rise
    let larger = fall
  end
  echo "pin_$pin = $&larger"
  if larger > worst
    let worst = larger
  end
end
let worst_ff = worst * 1e15
echo "pin_cap_ff = $&worst_ff"
.endc
.end
