* stand-in buffer: a follower around its core and trim
.subckt bectap_buffer INP INN OUT VBP EN ENB BYP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VDDA VSS
XCORE INP INN stage1 mirror VBP ENB VDDA VSS bectap_buffer_core
XTRIM stage1 mirror VBP ENB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VDDA VSS bectap_trim
EOUT OUT VSS stage1 VSS 1
.ends bectap_buffer
