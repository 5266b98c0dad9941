* bectap: the kit's n-well to substrate diode for the switched wells

* The combined models lack this diode, so its card comes from the kit's ngspice
* library. Its two capacitance multipliers follow the corner through the combined
* models' own n-well junction parameters, which scale the same card.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = {sw_nw_pw_cj/9.155e-5}
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = {sw_func_nw_pw_cj}
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice

* Instances are written as subcircuit calls (area in um2, perim in um), like the
* kit's other diodes. The card is level 3, and .option scale leaves area and pj alone.
.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
D0 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw
