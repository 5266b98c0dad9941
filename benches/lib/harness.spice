* bectap whole-port harness: supplies, controller, tester load

* Supplies and reference
VDDA vdda 0 {vdd}
VCCD vccd 0 {vccd}
IREF vdda iref 5u

* Clock, reset and key (A5C3, MSB first, one bit a clock)
Vclk clk 0 PULSE(0 {vccd} 50n 2n 2n 48n 100n)
Vrst rst_n 0 PWL(0 0 300n 0 302n {vccd})
Vkey test_pin 0 PWL(0 0 500n 0 502n {vccd} 600n {vccd} 602n 0 700n 0 702n {vccd} 800n {vccd} 802n 0
+ 1000n 0 1002n {vccd} 1100n {vccd} 1102n 0 1200n 0 1202n {vccd} 1500n {vccd} 1502n 0
+ 1900n 0 1902n {vccd} 2100n {vccd} 2102n 0)

* Controller in Icarus
* One threshold for both levels, because a bridge that passes through X gives
* the controller an extra clock edge on every transition.
aadc [clk rst_n test_pin req_s1 req_s0 req_byp req_en] [d_clk d_rst_n d_key d_s1 d_s0 d_byp d_en] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_key d_s1 d_s0 d_byp d_en] [d_sel3 d_sel2 d_sel1 d_sel0 d_bypass d_buf_en d_ready d_unlocked] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bectap_ctrl.vvp"]
adac [d_sel3 d_sel2 d_sel1 d_sel0 d_bypass d_buf_en d_ready d_unlocked] [sel3 sel2 sel1 sel0 bypass buf_en ready unlocked] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} t_rise=0.5n t_fall=0.5n

* Inputs through the bench's source resistance
RIN0 node0 in0 10k
RIN1 node1 in1 10k
RIN2 node2 in2 10k
RIN3 node3 in3 10k

* Port
XDUT vdda vccd 0 in0 in1 in2 in3 pad iref sel0 sel1 sel2 sel3 bypass buf_en bectap

* Tester: 100 ohm to the probe point, then 20 pF and 1 Mohm
RPAD pad tester 100
CPAD tester 0 20p
RLOAD tester 0 1meg
