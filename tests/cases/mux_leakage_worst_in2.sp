* bectap leakage measurement test: input 2 leaks 3 nA while disabled, input 1 leaks 1 nA

.param vdd=3.6 vccd=1.98
.param case_sel0=0.5 case_sel1=0.5 case_sel2=0.5 case_sel3=0.5
.param case_other0=0.2 case_other1=0.2 case_other2=0.2 case_other3=0.2
.param case_off0=1.0 case_off1=1.0 case_off2=3.0 case_off3=1.0
.param case_joined0=0.3 case_joined1=0.3 case_joined2=0.3 case_joined3=0.3
.param case_byp0=0.5 case_byp1=0.5 case_byp2=0.5 case_byp3=0.5
.param case_stuck_bypass=0 case_drift=0 case_offset=0 case_stuck_path=0
.include mux_leakage_standin.spice
.include ../../benches/leakage.sp
