kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vccd = 1.8}

[library]
cells = ["bectap_mux", "bectap_buffer"]
schematic = "spice/{cell}.spice"

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 55
unit = "deg"
at = {cpad = ["5p", "30p"], vcm = [0.2, 1.4]}

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 3
unit = "mV"
samples = 40
statistic = "sigma"
at = {temp = [-40, 27, 125]}

[[spec]]
name = "offset_sigma_stretch"
figure = "offset.offset_mv"
max = 1.5
unit = "mV"
samples = 40
statistic = "sigma"
at = {temp = [-40, 27, 125]}
stretch = true

[[spec]]
name = "bypass_resistance"
figure = "bypass.r_kohm"
max = 2.5
unit = "kohm"

[[spec]]
name = "lshift_delay"
figure = "lshift.delay_ns"
max = 20
unit = "ns"
at = {vdd = [3.0, 3.6]}
