* bectap model extraction: bus B's gate lines, read through its switches at the port

.include port.spice
.include slices.spice

* Supplies and reference, with bus A and the buffer off
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREFL vdda irefl 5u
IREFH vdda irefh 5u

* Controls: the path switch made from the start, IN0's channel made at 2 us, the
* path switch opened at 47 us and made again at 50 us, the channel opened at 60 us
* The channel's lines take about 20 us to close at tt, and they get 45 us.
VSELB0 selb0 0 PWL(0 0 2u 0 2.002u {vccd} 60u {vccd} 60.002u 0)
VPATHB pathb 0 PWL(0 {vccd} 47u {vccd} 47.002u 0 50u 0 50.002u {vccd})

* IN0 at 0.3 V, where the NMOS alone conducts, with PADS 50 mV below it
* The currents are read at IN0, which carries the channel's and not the park's.
VINL inl 0 0.3
VPADSL padsl 0 0.25
XL vdda vccd 0 inl 0 0 0 padl padsl irefl 0 0 0 0 0 0
+ selb0 0 0 0 pathb 0 0 0 0 0 0 0 bectap_busb_slice
RPADL padl 0 1meg

* IN0 at VDDA - 0.3 V, where the PMOS alone conducts, with PADS 50 mV below it
VINH inh 0 {vdd - 0.3}
VPADSH padsh 0 {vdd - 0.35}
XH vdda vccd 0 inh 0 0 0 padh padsh irefh 0 0 0 0 0 0
+ selb0 0 0 0 pathb 0 0 0 0 0 0 0 bectap_busb_slice
RPADH padh 0 1meg

.control
save v(selb0) v(pathb) i(VINL) i(VPADSL) i(VINH) i(VPADSH)
* The lines move over microseconds, and the open phases turn at the request
* edges, which are breakpoints.
tran 2n 66u 0 100n
let in_low = -i(VINL)
let pads_low = i(VPADSL)
let in_high = -i(VINH)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata busb.dat v(selb0) v(pathb) in_low pads_low in_high
.endc
.end
