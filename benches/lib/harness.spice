* bectap whole-port harness: the controller in Icarus around the port bench
* The deck defines vdda and vccd, the request nodes req_s1, req_s0, req_byp, req_en,
* req_sb1, req_sb0 and req_busb, the node voltages node0 to node3, and the parameter
* t_boot, at which reset is released and the key starts.

.include port.spice

* Clock, reset and key (A5C3, MSB first, one bit a clock)
Vclk clk 0 PULSE(0 {vccd} {t_boot-250n} 2n 2n 48n 100n)
Vrst rst_n 0 PWL(0 0 {t_boot} 0 {t_boot+2n} {vccd})
Vkey test_pin 0 PWL(0 0
+ {t_boot+200n} 0 {t_boot+202n} {vccd} {t_boot+300n} {vccd} {t_boot+302n} 0
+ {t_boot+400n} 0 {t_boot+402n} {vccd} {t_boot+500n} {vccd} {t_boot+502n} 0
+ {t_boot+700n} 0 {t_boot+702n} {vccd} {t_boot+800n} {vccd} {t_boot+802n} 0
+ {t_boot+900n} 0 {t_boot+902n} {vccd} {t_boot+1200n} {vccd} {t_boot+1202n} 0
+ {t_boot+1600n} 0 {t_boot+1602n} {vccd} {t_boot+1800n} {vccd} {t_boot+1802n} 0)

* Controller in Icarus
* One threshold for both levels, because a bridge that passes through X gives
* the controller an extra clock edge on every transition.
* Ports go in the module's order, vectors MSB first.
aadc [clk rst_n test_pin req_s1 req_s0 req_byp req_en
+ req_t6 req_t5 req_t4 req_t3 req_t2 req_t1 req_t0 req_sb1 req_sb0 req_busb]
+ [d_clk d_rst_n d_key d_s1 d_s0 d_byp d_en d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_sb1 d_sb0 d_busb] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vccd} in_high={0.5*vccd} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_key d_s1 d_s0 d_byp d_en d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_sb1 d_sb0 d_busb]
+ [d_sel3 d_sel2 d_sel1 d_sel0 d_bypass d_buf_en d_ready d_unlocked
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_selb3 d_selb2 d_selb1 d_selb0 d_pathb] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bectap_ctrl.vvp"]
adac [d_sel3 d_sel2 d_sel1 d_sel0 d_bypass d_buf_en d_ready d_unlocked
+ d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_selb3 d_selb2 d_selb1 d_selb0 d_pathb]
+ [u_sel3 u_sel2 u_sel1 u_sel0 u_bypass u_buf_en u_ready u_unlocked
+ u_trim6 u_trim5 u_trim4 u_trim3 u_trim2 u_trim1 u_trim0
+ u_selb3 u_selb2 u_selb1 u_selb0 u_pathb] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=0.5n t_fall=0.5n

* Controller output stages, which collapse with VCCD as the logic's own would
Bsel0 sel0 0 V = v(u_sel0) * v(vccd)
Bsel1 sel1 0 V = v(u_sel1) * v(vccd)
Bsel2 sel2 0 V = v(u_sel2) * v(vccd)
Bsel3 sel3 0 V = v(u_sel3) * v(vccd)
Bbyp bypass 0 V = v(u_bypass) * v(vccd)
Bbuf buf_en 0 V = v(u_buf_en) * v(vccd)
Brdy ready 0 V = v(u_ready) * v(vccd)
Bunl unlocked 0 V = v(u_unlocked) * v(vccd)
Btrim0 trim0 0 V = v(u_trim0) * v(vccd)
Btrim1 trim1 0 V = v(u_trim1) * v(vccd)
Btrim2 trim2 0 V = v(u_trim2) * v(vccd)
Btrim3 trim3 0 V = v(u_trim3) * v(vccd)
Btrim4 trim4 0 V = v(u_trim4) * v(vccd)
Btrim5 trim5 0 V = v(u_trim5) * v(vccd)
Btrim6 trim6 0 V = v(u_trim6) * v(vccd)
Bselb0 selb0 0 V = v(u_selb0) * v(vccd)
Bselb1 selb1 0 V = v(u_selb1) * v(vccd)
Bselb2 selb2 0 V = v(u_selb2) * v(vccd)
Bselb3 selb3 0 V = v(u_selb3) * v(vccd)
Bpathb pathb 0 V = v(u_pathb) * v(vccd)

* Trim request at code 0, the untrimmed buffer
VREQT0 req_t0 0 0
VREQT1 req_t1 0 0
VREQT2 req_t2 0 0
VREQT3 req_t3 0 0
VREQT4 req_t4 0 0
VREQT5 req_t5 0 0
VREQT6 req_t6 0 0
