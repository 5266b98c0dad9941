import numpy as np
import pytest

from gmid import sweep


def curve(vgs):
    """A device with a leakage floor, an exponential weak region and a square-law strong one."""
    slope = 0.04
    threshold = 0.7
    channel = 1e-6 * np.log1p(np.exp((vgs - threshold) / (2 * slope))) ** 2
    current = (channel + 1e-13) * sweep.WIDTH_UM
    gm = np.gradient(current, vgs)
    return {"vgs": vgs, "id": current, "gm": gm, "gds": gm / 50, "cgg": np.full_like(vgs, 1e-14)}


def test_branch_runs_from_weak_to_strong():
    rows = sweep.branch(curve(np.arange(0, 3.3001, 0.01)))
    assert np.all(np.diff(rows["gm_id"]) > 0)
    # Ascending gm/ID is descending VGS and current density
    assert np.all(np.diff(rows["vgs"]) < 0)
    assert np.all(np.diff(rows["id_w"]) < 0)
    assert rows["id_w"].min() > sweep.DENSITY_FLOOR_A_UM
    assert rows["gm_gds"] == pytest.approx(50)
    # Weak inversion ends near 1 / slope = 25 per volt
    assert rows["gm_id"].max() == pytest.approx(25, rel=0.02)


def test_pfet_deck_is_mirrored():
    text = sweep.deck("pfet", "ss", -40)
    assert "dc vgate 0 -3.3 -0.01" in text
    assert "vdrain500mv drain500mv 0 -0.5" in text
    assert ".lib " in text and text.split(".lib ")[1].split("\n")[0].endswith("sky130.lib.spice ss")
    assert ".temp -40" in text
    assert "@m.x0.msky130_fd_pr__pfet_g5v0d10v5[gds]" in text
    assert "ad=2.9 as=2.9 pd=20.58 ps=20.58" in text


def test_read_sweep(tmp_path):
    names = ["v-sweep"] + [sweep.probe("nfet", name, quantity)
                           for name, _, _ in sweep.instances() for quantity in sweep.QUANTITIES]
    data = np.arange(3 * len(names), dtype=float).reshape(3, len(names)) - 1
    path = tmp_path / "sweep.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in data) + "\n")
    curves = sweep.read_sweep(path, "nfet")
    first = curves[(sweep.LENGTHS_UM[0], sweep.DRAIN_VOLTS[0])]
    assert first["id"] == pytest.approx(np.abs(data[:, 1]))
    assert first["cgg"] == pytest.approx(np.abs(data[:, 4]))
    assert len(curves) == len(sweep.LENGTHS_UM) * len(sweep.DRAIN_VOLTS)
