import math

import numpy as np
import pytest

from synthetic_device import density, gate_volts, intrinsic_gain, transit
from gmid import lookup


def test_density_between_grid_points(tables):
    assert lookup("nfet", "id_w", gm_id=12.525, l=1, tables=tables) == pytest.approx(density(12.525), rel=1e-3)


def test_every_quantity_at_a_swept_length(tables):
    ask = dict(gm_id=7.5, l=4, corner="tt", temp=27, vds=1.5, tables=tables)
    assert lookup("pfet", "vgs", **ask) == pytest.approx(gate_volts(7.5), rel=1e-6)
    assert lookup("pfet", "gm_gds", **ask) == pytest.approx(intrinsic_gain(7.5, 4), rel=1e-6)
    assert lookup("pfet", "ft", **ask) == pytest.approx(transit(7.5, 4), rel=1e-3)


def test_strong_and_weak_ends_are_not_swapped(tables):
    strong = lookup("nfet", "id_w", gm_id=4, l=1, tables=tables)
    weak = lookup("nfet", "id_w", gm_id=20, l=1, tables=tables)
    assert strong == pytest.approx(density(4), rel=1e-3)
    assert weak == pytest.approx(density(20), rel=1e-3)
    assert strong / weak == pytest.approx(25, rel=1e-2)


def test_length_between_swept_ones(tables):
    # Midway on a log scale between 1 and 4 um is 2 um
    expected = (intrinsic_gain(10, 1) + intrinsic_gain(10, 4)) / 2
    assert lookup("nfet", "gm_gds", gm_id=10, l=2, tables=tables) == pytest.approx(expected, rel=1e-6)
    expected = math.sqrt(transit(10, 1) * transit(10, 4))
    assert lookup("nfet", "ft", gm_id=10, l=2, tables=tables) == pytest.approx(expected, rel=1e-3)


def test_array_of_gm_id(tables):
    wanted = np.array([5.0, 10.0, 15.0])
    found = lookup("nfet", "vgs", gm_id=wanted, l=1, tables=tables)
    assert found == pytest.approx(gate_volts(wanted), rel=1e-6)


@pytest.mark.parametrize("ask, words", [
    (dict(gm_id=30, l=1), "outside"),
    (dict(gm_id=1, l=1), "outside"),
    (dict(gm_id=10, l=8), "outside"),
    (dict(gm_id=10, l=1, vds=1.0), "VDS = 1 V"),
])
def test_out_of_range(tables, ask, words):
    with pytest.raises(Exception, match=words):
        lookup("nfet", "id_w", tables=tables, **ask)


def test_unknown_names(tables):
    with pytest.raises(ValueError, match="device"):
        lookup("nmos", "id_w", gm_id=10, l=1, tables=tables)
    with pytest.raises(ValueError, match="quantity"):
        lookup("nfet", "gm", gm_id=10, l=1, tables=tables)
