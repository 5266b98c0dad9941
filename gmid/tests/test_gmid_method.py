"""The common-source example of chapter 5, "Analog circuit design based on
transconductance efficiency", section 5.2.1, worked with the tool's functions."""

import pytest

from gmid import method

# Printed to three figures, so half a percent covers their rounding
ROUNDING = 5e-3


def test_common_source_example():
    gain, bandwidth, load, intrinsic_gain, current = 2, 100e6, 10e-12, 7, 2e-3

    output = method.output_resistance(bandwidth, load)
    gm = method.transconductance(gain, output)
    drain = method.drain_resistance(intrinsic_gain, gm)
    load_resistor = method.load_resistance(output, drain)
    efficiency = method.efficiency(gm, current)

    assert output == pytest.approx(159, rel=ROUNDING)
    assert gm == pytest.approx(12.6e-3, rel=ROUNDING)
    assert load_resistor == pytest.approx(222, rel=ROUNDING)
    assert efficiency == pytest.approx(6.3, rel=ROUNDING)


def test_load_keeps_the_gain():
    gm, drain = 12.6e-3, 7 / 12.6e-3
    load_resistor = method.load_resistance(159, drain)
    parallel = 1 / (1 / load_resistor + 1 / drain)
    assert gm * parallel == pytest.approx(2, rel=ROUNDING)


def test_width_from_density():
    assert method.width(2e-3, 109e-6) == pytest.approx(18.3, rel=ROUNDING)
