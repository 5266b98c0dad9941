* stand-in buffer: a follower around its core
.subckt bectap_buffer INP INN OUT VBP EN ENB VDDA VSS
XCORE INP INN stage1 VBP ENB VDDA VSS bectap_buffer_core
EOUT OUT VSS stage1 VSS 1
.ends bectap_buffer
