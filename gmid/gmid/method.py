"""Small-signal arithmetic of the gm/ID method, as in a common-source stage."""

import math


def output_resistance(bandwidth_hz, load_f):
    """Resistance at the output node that puts the pole at the bandwidth."""
    return 1 / (2 * math.pi * bandwidth_hz * load_f)


def transconductance(gain, output_resistance_ohm):
    return gain / output_resistance_ohm


def load_resistance(output_resistance_ohm, drain_resistance_ohm):
    """The load that, in parallel with the device's ro, gives the output resistance."""
    return 1 / (1 / output_resistance_ohm - 1 / drain_resistance_ohm)


def drain_resistance(intrinsic_gain, gm_s):
    return intrinsic_gain / gm_s


def efficiency(gm_s, current_a):
    """gm/ID in 1/V."""
    return gm_s / current_a


def width(current_a, density_a_um):
    """W in um from the drain current and the table's ID/W."""
    return current_a / density_a_um
