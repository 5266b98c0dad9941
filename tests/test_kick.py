import math
import os
import subprocess
import sys

import pytest

from wrdata_record import write

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kick  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "kick.py")
VDDA = 3.3
STEP = 2e-9


def ramp(time, start, length, low, high):
    """Linear edge from low to high over length, starting at start."""
    if time <= start:
        return low
    if time >= start + length:
        return high
    return low + (high - low) * (time - start) / length


def record(closings, kicks=(), stop=20e-6, edge=1e-6, bypass=(), dips=()):
    """Four channels at 0.5 V whose gates ramp over edge at the given times.

    closings lists (channel, close time, open time). kicks lists (channel, time,
    volts, duration): a rectangular deviation of the input pin from its source.
    bypass lists (close time, open time) of the bypass select. dips lists (node,
    time, volts, duration) on BUS and PADI, which otherwise sit at 0.1 and 0.5 V.
    """
    steps = int(round(stop / STEP))
    columns = {"time": []}
    for channel in range(4):
        for name in (f"in{channel}", f"node{channel}", f"xdut.on{channel}",
                     f"xdut.on{channel}b", f"xdut.xmux.xt{channel}.mid", f"sel{channel}"):
            columns[f"v({name})"] = []
    columns["v(buf_en)"] = []
    columns["v(bypass)"] = []
    columns["v(xdut.bus)"] = []
    columns["v(xdut.padi)"] = []
    for index in range(steps + 1):
        now = index * STEP
        columns["time"].append(now)
        for channel in range(4):
            gate = 0.0
            select = 0.0
            for which, close, opened in closings:
                if which == channel:
                    gate = max(gate, ramp(now, close, edge, 0, VDDA) - ramp(now, opened, edge, 0, VDDA))
                    select = max(select, 1.8 if close <= now < opened else 0.0)
            pin = 0.5
            for which, when, volts, duration in kicks:
                if which == channel and when <= now < when + duration:
                    pin += volts
            columns[f"v(in{channel})"].append(pin)
            columns[f"v(node{channel})"].append(0.5)
            columns[f"v(xdut.on{channel})"].append(gate)
            columns[f"v(xdut.on{channel}b)"].append(VDDA - gate)
            columns[f"v(xdut.xmux.xt{channel}.mid)"].append(0.5)
            columns[f"v(sel{channel})"].append(select)
        columns["v(buf_en)"].append(1.8 if now >= 1e-6 else 0.0)
        columns["v(bypass)"].append(1.8 if any(close <= now < opened for close, opened in bypass) else 0.0)
        for node, rest in (("bus", 0.1), ("padi", 0.5)):
            level = rest
            for which, when, volts, duration in dips:
                if which == node and when <= now < when + duration:
                    level += volts
            columns[f"v(xdut.{node})"].append(level)
    return columns


def test_break_of_known_ramps():
    # A gate counts from 0.5 + 0.4 V on ON, or below 0.5 - 0.4 V on ONB, which
    # ON reaches 0.9 / 3.3 of the way up. Channel 0 opens at 5 us and leaves at
    # 5 + (1 - 0.9 / 3.3) us; channel 1 enters 0.9 / 3.3 us after 6 us.
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)])
    gap, leaving, entering, _ = kick.least_break(columns)
    share = 0.9 / VDDA
    assert (leaving, entering) == (0, 1)
    assert gap == pytest.approx((6e-6 + share * 1e-6) - (5e-6 + (1 - share) * 1e-6), abs=5e-9)


def test_overlap_gives_negative_break():
    columns = record([(0, 1e-6, 5e-6), (1, 5.2e-6, 30e-6)])
    gap, _, _, _ = kick.least_break(columns)
    assert gap < 0
    assert gap == pytest.approx(5.2e-6 + 0.9 / VDDA * 1e-6 - (5e-6 + (1 - 0.9 / VDDA) * 1e-6), abs=5e-9)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_least_break_in_either_order(order):
    short, long_ = (0.2e-6, 1.5e-6) if order == (1, 2) else (1.5e-6, 0.2e-6)
    columns = record([(0, 1e-6, 4e-6), (1, 4e-6 + 1e-6 + short, 10e-6), (2, 10e-6 + 1e-6 + long_, 30e-6)])
    gap, leaving, entering, _ = kick.least_break(columns)
    expected = min(short, long_) + 2 * 0.9 / VDDA * 1e-6
    assert gap == pytest.approx(expected, abs=5e-9)
    assert (leaving, entering) == ((0, 1) if order == (1, 2) else (1, 2))


def test_peak_keeps_sign_and_input():
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], kicks=[(1, 6.3e-6, -0.25, 40e-9)])
    deviation, channel, label, start, when = kick.peak_kick(columns)
    assert deviation == pytest.approx(-0.25, abs=1e-6)
    assert channel == 1
    assert "sel1 rise" in label
    assert start == pytest.approx(6e-6, abs=STEP)
    assert when == pytest.approx(6.3e-6, abs=STEP)


@pytest.mark.parametrize("first", [0.12, 0.3])
def test_peak_is_worst_in_either_order(first):
    second = 0.42 - first
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)],
                     kicks=[(0, 5.1e-6, first, 40e-9), (1, 6.1e-6, -second, 40e-9)])
    deviation, channel, _, _, _ = kick.peak_kick(columns)
    assert abs(deviation) == pytest.approx(0.3, abs=1e-6)
    assert channel == (0 if first > second else 1)


def test_bypassed_input_is_skipped_and_the_others_count():
    # Channel 2 is joined to the pad by the bypass at 6 us, so its 0.4 V is no
    # kick, while channel 0 in the same window still counts.
    columns = record([(0, 1e-6, 5e-6), (2, 6e-6, 30e-6)], bypass=[(6e-6, 30e-6)],
                     kicks=[(2, 6.2e-6, 0.4, 40e-9), (0, 6.3e-6, -0.07, 40e-9)])
    deviation, channel, label, _, _ = kick.peak_kick(columns)
    assert channel == 0
    assert deviation == pytest.approx(-0.07, abs=1e-6)
    assert "bypass rise" in label


def test_bypassed_input_counts_at_an_edge_without_the_bypass():
    columns = record([(0, 1e-6, 5e-6), (2, 6e-6, 30e-6)], bypass=[(6e-6, 30e-6)],
                     kicks=[(2, 1.2e-6, 0.09, 40e-9)])
    deviation, channel, _, _, _ = kick.peak_kick(columns)
    assert channel == 2
    assert deviation == pytest.approx(0.09, abs=1e-6)


@pytest.mark.parametrize("order", ["bus", "padi"])
def test_lowest_bus_in_either_order(order):
    bus_dip, padi_dip = (-0.3, -0.2) if order == "bus" else (-0.2, -0.9)
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)],
                     dips=[("bus", 2e-6, bus_dip, 40e-9), ("padi", 7e-6, padi_dip, 40e-9)])
    volts, node, when = kick.lowest_bus(columns)
    if order == "bus":
        assert (volts, node) == (pytest.approx(-0.2), "xdut.bus")
        assert when == pytest.approx(2e-6, abs=STEP)
    else:
        assert (volts, node) == (pytest.approx(-0.4), "xdut.padi")
        assert when == pytest.approx(7e-6, abs=STEP)


def test_lowest_bus_before_the_first_edge_is_ignored():
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], dips=[("bus", 0.4e-6, -0.5, 40e-9)])
    volts, _, _ = kick.lowest_bus(columns)
    assert volts == pytest.approx(0.1)


def test_deviation_outside_every_window_is_ignored():
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], kicks=[(2, 15e-6, 0.5, 40e-9)])
    deviation, _, _, _, _ = kick.peak_kick(columns)
    assert abs(deviation) < 1e-6


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    path = tmp_path / "kick.dat"
    write(path, record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], kicks=[(1, 6.3e-6, 0.08, 40e-9)]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["peak_mv"]) == pytest.approx(80, abs=0.01)
    assert float(figures["break_ns"]) > 0
    assert float(figures["bus_min_v"]) == pytest.approx(0.1, abs=1e-4)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "kick.dat"
    write(path, record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], stop=8e-6))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "nan", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0


def test_missing_column_fails(tmp_path):
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], stop=8e-6)
    del columns["v(xdut.on2b)"]
    path = tmp_path / "kick.dat"
    write(path, columns)
    result = run(path)
    assert result.returncode != 0
    assert "on2b" in result.stderr


def test_no_channel_change_fails():
    columns = record([(0, 1e-6, 30e-6)], stop=8e-6)
    with pytest.raises(kick.MeasureError):
        kick.least_break(columns)
