"""A synthetic device whose lookups have answers that can be written down."""

import numpy as np

from gmid.lookup import COLUMNS

# Square-law density and a VGS, gain and fT with simple closed forms
GRID = np.round(np.arange(2.0, 25.0001, 0.05), 4)
GAIN_PER_UM = 100.0


def density(gm_id):
    return 2e-4 / gm_id**2


def gate_volts(gm_id):
    return 0.6 + 4.0 / gm_id


def intrinsic_gain(gm_id, length):
    return GAIN_PER_UM * length * gm_id / 10


def transit(gm_id, length):
    return 2e10 / (gm_id * length**2)


def synthetic_table(device="nfet", corner="tt", temp=27, lengths=(1, 4), drain_volts=(0.5, 1.5)):
    lines = [f"# device = {device}", f"# corner = {corner}", f"# temp = {temp}", ",".join(COLUMNS)]
    for length in lengths:
        for volts in drain_volts:
            for gm_id in GRID:
                values = (length, volts, gm_id, density(gm_id), gate_volts(gm_id),
                          intrinsic_gain(gm_id, length), transit(gm_id, length))
                lines.append(",".join(f"{value:.10g}" for value in values))
    return "\n".join(lines) + "\n"
