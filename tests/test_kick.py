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
RESTS = {"bus": 0.1, "padi": 0.5, "busb": 0.2, "padsi": 0.3}


def ramp(time, start, length, low, high):
    """Linear edge from low to high over length, starting at start."""
    if time <= start:
        return low
    if time >= start + length:
        return high
    return low + (high - low) * (time - start) / length


def record(closings, kicks=(), stop=20e-6, edge=1e-6, bypass=(), dips=(), closings_b=(), path=(),
           edge_b=4e-6):
    """Four channels at 0.5 V whose gates ramp over edge at the given times.

    closings lists (channel, close time, open time). kicks lists (channel, time,
    volts, duration): a rectangular deviation of the input pin from its source.
    bypass lists (close time, open time) of the bypass select. closings_b lists bus
    B's channels as closings does, with gates that ramp over edge_b, and path the
    (close time, open time) of its path select; bus B stays open without them. dips
    lists (node, time, volts, duration) on BUS, PADI, BUSB and PADSI, which
    otherwise sit at their RESTS.
    """
    steps = int(round(stop / STEP))
    buses = (("on", "xt", "sel", closings, edge), ("son", "xs", "selb", closings_b, edge_b))
    columns = {"time": []}
    for channel in range(4):
        columns[f"v(in{channel})"] = []
        columns[f"v(node{channel})"] = []
        for line, instance, select, _, _ in buses:
            for name in (f"xdut.{line}{channel}", f"xdut.{line}{channel}b",
                         f"xdut.xmux.{instance}{channel}.mid", f"{select}{channel}"):
                columns[f"v({name})"] = []
    for name in ("buf_en", "bypass", "pathb"):
        columns[f"v({name})"] = []
    for node in RESTS:
        columns[f"v(xdut.{node})"] = []
    for index in range(steps + 1):
        now = index * STEP
        columns["time"].append(now)
        for channel in range(4):
            for line, instance, select, bus_closings, bus_edge in buses:
                gate = 0.0
                level = 0.0
                for which, close, opened in bus_closings:
                    if which == channel:
                        gate = max(gate, ramp(now, close, bus_edge, 0, VDDA)
                                   - ramp(now, opened, bus_edge, 0, VDDA))
                        level = max(level, 1.8 if close <= now < opened else 0.0)
                columns[f"v(xdut.{line}{channel})"].append(gate)
                columns[f"v(xdut.{line}{channel}b)"].append(VDDA - gate)
                columns[f"v(xdut.xmux.{instance}{channel}.mid)"].append(0.5)
                columns[f"v({select}{channel})"].append(level)
            pin = 0.5
            for which, when, volts, duration in kicks:
                if which == channel and when <= now < when + duration:
                    pin += volts
            columns[f"v(in{channel})"].append(pin)
            columns[f"v(node{channel})"].append(0.5)
        columns["v(buf_en)"].append(1.8 if now >= 1e-6 else 0.0)
        for name, spans in (("bypass", bypass), ("pathb", path)):
            columns[f"v({name})"].append(1.8 if any(close <= now < opened for close, opened in spans) else 0.0)
        for node, rest in RESTS.items():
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


def test_bus_b_break_of_known_ramps():
    # Bus B's gates ramp over 4 us. Channel 1 opens at 10 us and leaves
    # (1 - 0.9 / 3.3) of the ramp later; channel 3 enters 0.9 / 3.3 of it after 16 us.
    columns = record([(0, 1e-6, 40e-6)], stop=30e-6, path=[(1.5e-6, 40e-6)],
                     closings_b=[(1, 2e-6, 10e-6), (3, 16e-6, 40e-6)])
    gap, leaving, entering, entry = kick.least_break(columns, "B")
    share = 0.9 / VDDA
    assert (leaving, entering) == (1, 3)
    assert entry == pytest.approx(16e-6 + share * 4e-6, abs=5e-9)
    assert gap == pytest.approx((16e-6 + share * 4e-6) - (10e-6 + (1 - share) * 4e-6), abs=5e-9)
    assert kick.least_break(columns, "A") is None


@pytest.mark.parametrize("closings_b", [(), ((2, 2e-6, 40e-6),)])
def test_bus_b_without_a_channel_change_has_no_break(closings_b):
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], closings_b=closings_b)
    bus_a, bus_b = kick.least_breaks(columns)
    assert bus_a[1:3] == (0, 1)
    assert bus_b is None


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


@pytest.mark.parametrize("node", ["busb", "padsi"])
def test_lowest_bus_on_bus_b(node):
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)],
                     dips=[("bus", 2e-6, -0.2, 40e-9), (node, 7e-6, -0.5, 40e-9)])
    volts, found, when = kick.lowest_bus(columns)
    assert (volts, found) == (pytest.approx(RESTS[node] - 0.5), f"xdut.{node}")
    assert when == pytest.approx(7e-6, abs=STEP)


def test_lowest_bus_before_the_first_edge_is_ignored():
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], dips=[("bus", 0.4e-6, -0.5, 40e-9)])
    volts, _, _ = kick.lowest_bus(columns)
    assert volts == pytest.approx(0.1)


def test_deviation_outside_every_window_is_ignored():
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], kicks=[(2, 15e-6, 0.5, 40e-9)])
    deviation, _, _, _, _ = kick.peak_kick(columns)
    assert abs(deviation) < 1e-6


@pytest.mark.parametrize("bus_a_edge", [15e-6, 23e-6])
def test_bus_b_window_holds_a_kick_past_a_bus_a_edge(bus_a_edge):
    # Bus A changes channel between the select of bus B's channel 1 at 5 us and
    # the kick 20 us later, and at 23 us its own window covers the kick too.
    columns = record([(0, 1e-6, bus_a_edge), (2, bus_a_edge, 50e-6)], stop=32e-6,
                     closings_b=[(1, 5e-6, 50e-6)], path=[(3e-6, 50e-6)],
                     kicks=[(1, 25e-6, 0.09, 40e-9)])
    deviation, channel, label, start, when = kick.peak_kick(columns)
    assert deviation == pytest.approx(0.09, abs=1e-6)
    assert channel == 1
    assert label == "selb1 rise"
    assert start == pytest.approx(5e-6, abs=STEP)
    assert when == pytest.approx(25e-6, abs=STEP)


def test_bus_b_join_of_a_bypassed_input_counts():
    # The bypass holds channel 3 on the pad from 6 us, and bus B joins the same
    # input at 10 us. Its kick into PADS is judged.
    columns = record([(0, 1e-6, 5e-6), (3, 6e-6, 40e-6)], stop=32e-6, bypass=[(6e-6, 40e-6)],
                     path=[(8e-6, 40e-6)], closings_b=[(3, 10e-6, 40e-6)],
                     kicks=[(3, 6.2e-6, 0.5, 40e-9), (3, 12e-6, 0.06, 40e-9)])
    deviation, channel, label, _, when = kick.peak_kick(columns)
    assert (deviation, channel, label) == (pytest.approx(0.06, abs=1e-6), 3, "selb3 rise")
    assert when == pytest.approx(12e-6, abs=STEP)


@pytest.mark.parametrize("when", [10e-6, 26e-6])
def test_kick_after_a_path_edge_outside_every_window_is_ignored(when):
    # The path select closes at 3 us and opens at 20 us, and each edge keeps 4 us.
    columns = record([(0, 1e-6, 40e-6)], stop=32e-6, path=[(3e-6, 20e-6)],
                     kicks=[(1, when, 0.3, 40e-9)])
    deviation, _, _, _, _ = kick.peak_kick(columns)
    assert abs(deviation) < 1e-6


@pytest.mark.parametrize("when, counted", [(11e-6, True), (20e-6, False)])
def test_bus_b_window_ends_at_the_next_bus_b_edge(when, counted):
    # Channel 2 of bus B closes at 5 us and opens again at 12 us, whose window
    # ends at 16 us.
    columns = record([(0, 1e-6, 40e-6)], stop=32e-6, path=[(3e-6, 40e-6)],
                     closings_b=[(2, 5e-6, 12e-6)], kicks=[(2, when, -0.2, 40e-9)])
    deviation, channel, label, _, _ = kick.peak_kick(columns)
    if counted:
        assert (deviation, channel, label) == (pytest.approx(-0.2, abs=1e-6), 2, "selb2 rise")
    else:
        assert abs(deviation) < 1e-6


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_script_prints_both_figures(tmp_path):
    path = tmp_path / "kick.dat"
    write(path, record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], kicks=[(1, 6.3e-6, 0.08, 40e-9)]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert float(printed["peak_mv"]) == pytest.approx(80, abs=0.01)
    assert float(printed["break_ns"]) > 0
    assert float(printed["bus_min_v"]) == pytest.approx(0.1, abs=1e-4)
    assert "kick: bus B never changes channel" in result.stdout.splitlines()


@pytest.mark.parametrize("later", [2e-6, 3e-6])
def test_script_prints_the_smaller_break(tmp_path, later):
    # Bus A's break is 0.9 / 3.3 of its 1 us ramp at each end, 0.55 us. Bus B's
    # channel 3 closes 2 or 3 us after channel 2 opens, which over its 4 us ramps
    # gives 0.18 or 1.18 us.
    share = 0.9 / VDDA
    bus_a = 2 * share * 1e-6
    bus_b = later - 4e-6 + 2 * share * 4e-6
    path = tmp_path / "kick.dat"
    write(path, record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], path=[(1.5e-6, 30e-6)],
                       closings_b=[(2, 2e-6, 10e-6), (3, 10e-6 + later, 30e-6)]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result.stdout)["break_ns"]) == pytest.approx(min(bus_a, bus_b) * 1e9, abs=5)
    lines = [line for line in result.stdout.splitlines() if "least break" in line]
    assert len(lines) == 2
    assert lines[0].startswith("kick: bus A least break") and "from channel 0 to channel 1" in lines[0]
    assert lines[1].startswith("kick: bus B least break") and "from channel 2 to channel 3" in lines[1]


@pytest.mark.parametrize("node", ["busb", "padsi"])
def test_script_takes_bus_min_from_bus_b(tmp_path, node):
    path = tmp_path / "kick.dat"
    write(path, record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], dips=[(node, 7e-6, -0.45, 40e-9)]))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert float(figures(result.stdout)["bus_min_v"]) == pytest.approx(RESTS[node] - 0.45, abs=1e-4)
    assert f"kick: lowest {node.upper()} " in result.stdout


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


@pytest.mark.parametrize("name", ["xdut.on2b", "selb2", "pathb", "xdut.son1", "xdut.son3b",
                                  "xdut.xmux.xs0.mid", "xdut.busb", "xdut.padsi"])
def test_missing_column_fails(tmp_path, name):
    columns = record([(0, 1e-6, 5e-6), (1, 6e-6, 30e-6)], stop=8e-6)
    del columns[f"v({name})"]
    path = tmp_path / "kick.dat"
    write(path, columns)
    result = run(path)
    assert result.returncode != 0
    assert f"column {name} missing" in result.stderr


@pytest.mark.parametrize("closings_b", [(), ((1, 1e-6, 4e-6), (2, 5e-6, 30e-6))])
def test_no_channel_change_fails(closings_b):
    columns = record([(0, 1e-6, 30e-6)], stop=8e-6, closings_b=closings_b, edge_b=1e-6)
    with pytest.raises(kick.MeasureError, match="bus A"):
        kick.least_breaks(columns)
