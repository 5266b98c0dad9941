* stand-in trim: the mirror's only DC path, and no current at any code
.subckt bectap_trim STAGE1 MIRROR VBP ENB T0 T1 T2 T3 T4 T5 T6 TB0 TB1 TB2 TB3 TB4 TB5 TB6 VDDA VSS
RMIRROR MIRROR VSS 1meg
.ends bectap_trim
