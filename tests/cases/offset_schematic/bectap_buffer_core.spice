* stand-in core: STAGE1 follows INP with the header's offset
.subckt bectap_buffer_core INP INN STAGE1 MIRROR VBP ENB VDDA VSS
VSHIFT SHIFT VSS {shift}
ESTAGE STAGE1 SHIFT INP VSS 1
.ends bectap_buffer_core
