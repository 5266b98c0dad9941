# gm/ID tables

We size every buffer and mirror device from tables of the 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5), swept in ngspice with the PDK's combined models. The method is the one of chapter 5, "Analog circuit design based on transconductance efficiency", section 5.2: pick L and gm/ID, get gm and ID from the small-signal design, and read the width from the current density.

`make tables` runs one ngspice sweep per device, corner (tt, ss, ff) and temperature (-40, 27, 125 C) in `build/gmid/runs/`, on half the CPUs at most (`GMID_JOBS=1 make tables` for one at a time), and writes `build/gmid/tables/nfet_tt_27C.csv` and its siblings. A run whose deck has not changed is not simulated again.

## Sweep

| Setting | Value |
|---|---|
| Reference device | W = 10 um, nf = 1, ad = as = 2.9 um2, pd = ps = 20.58 um |
| L | 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16 um |
| abs(VDS) | 0.5 and 1.5 V |
| abs(VGS) | 0 to 3.3 V in 10 mV |
| Source and bulk | 0 V (the pfet is mirrored, so its table holds magnitudes) |

Each curve is kept from weak to strong inversion, where gm/ID falls steadily. It starts at the last point within 0.5% of the peak gm/ID, because deeper in weak inversion gm/ID stays flat while the current falls by decades, and points below 1 pA/um are dropped as leakage.

## Tables

| Column | Unit | Meaning |
|---|---|---|
| l_um | um | Channel length |
| vds_v | V | abs(VDS) of the sweep |
| gm_id | 1/V | gm/ID |
| id_w | A/um | Current density ID/W |
| vgs | V | abs(VGS) |
| gm_gds | V/V | Intrinsic gain |
| ft | Hz | gm / (2 pi Cgg) |

## Lookup

```python
import sys; sys.path.insert(0, "gmid")
from gmid import lookup

density = lookup("pfet", "id_w", gm_id=15, l=4, corner="tt", temp=27, vds=0.5)   # A/um
width_um = 2e-6 / density                                                        # 2 uA a side
```

The quantity is one of `id_w`, `vgs`, `gm_gds` and `ft`. The answer is interpolated in gm/ID (ID/W and fT on a log scale) and, for a length between two swept ones, on a log scale of L. A gm/ID or L outside the table raises `ValueError`, and a missing, empty or garbled table raises `gmid.TableError` naming the file. `GMID_TABLES` or `tables=` points the lookup at another folder.

The tables hold one finger width. The model cards are binned in W as well as L, so a device drawn with fingers far from 10 um can drift from its sheet by a few percent. Check the operating point of the finished netlist.

## Sizing sheets

Each sized block has a hand-written intent file beside its netlist (`spice/bectap_buffer.intent.csv`), with the columns `device,instances,type,role,l_um,gm_id,id_ua,vds_v`. For example:

```
device,instances,type,role,l_um,gm_id,id_ua,vds_v
M1,XM1A XM1B XM1C XM1D,pfet,input pair,4,15,2,0.5
```

`make sizing` reads it with the tables at tt and 27 C and writes `spice/bectap_buffer.sizing.md`, which gives W, VGS, gm, fT and gm/gds of every device. The sheet is generated and must not be edited.

`make test-sizing` holds each netlist to its sheet. Every listed instance must be in the subcircuit, each must have exactly the sheet's L, and their W must add up to the sheet's W within 5%. The W of a device line is its total width over its fingers, as BSIM4 reads it, so nf does not multiply it.
