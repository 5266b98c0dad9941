* stand-in bias bank: a divider that holds VBP 1.2 V below VDDA at 3.3 V
.subckt bectap_bias IREF VBP EN ENB VDDA VSS
RTOP VDDA VBP 350k
RBOTTOM VBP VSS 650k
RLOAD VDDA VSS 50k
RIREF IREF VSS 200k
.ends bectap_bias
