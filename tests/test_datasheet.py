import math
import os
import subprocess
import sys

import pytest

from wrdata_record import write

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ds_range  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "ds_range.py")
STEP_V = 0.025


def frequencies():
    """The deck's sweep, 20 points a decade from 1 kHz to 100 MHz."""
    return [10 ** (3 + index / 20) for index in range(101)]


def single_pole(corner_hz, dc_gain=1.0):
    columns = {"frequency": frequencies(), "pad_re": [], "pad_im": [], "node_re": [], "node_im": []}
    for frequency in columns["frequency"]:
        ratio = frequency / corner_hz
        columns["pad_re"].append(dc_gain / (1 + ratio**2))
        columns["pad_im"].append(-dc_gain * ratio / (1 + ratio**2))
        columns["node_re"].append(1.0)
        columns["node_im"].append(0.0)
    return columns


def sweep(folder, levels):
    """A ds_range record: levels lists (volts, error in mV, -3 dB frequency in Hz)."""
    with open(os.path.join(folder, "ds_range.txt"), "w") as handle:
        handle.write("index level_v error_mv\n")
        for index, (level, error, corner) in enumerate(levels):
            handle.write(f"{index} {level:g} {error:g}\n")
            write(os.path.join(folder, f"ds_range_{index}.dat"), single_pole(corner))
    return str(folder)


def flat(level):
    """1 MHz up to 1.9 V and 0.1 MHz above, so that the range ends inside the sweep."""
    return 1e6 if level <= 1.9 + 1e-9 else 0.1e6


def profile(bandwidth=flat, error=lambda level: -0.5, top=2.0):
    count = int(round(top / STEP_V)) + 1
    return [(index * STEP_V, error(index * STEP_V), bandwidth(index * STEP_V)) for index in range(count)]


# Known answers

@pytest.mark.parametrize("corner_hz", [3e4, 1.07e6, 2.5e7])
def test_single_pole_bandwidth(corner_hz):
    columns = single_pole(corner_hz)
    gain = [math.hypot(re, im) for re, im in zip(columns["pad_re"], columns["pad_im"])]
    assert ds_range.bandwidth(columns["frequency"], gain) == pytest.approx(corner_hz, rel=0.01)


def test_bandwidth_is_taken_against_the_low_frequency_gain():
    columns = single_pole(1e6, dc_gain=0.5)
    gain = [math.hypot(re, im) for re, im in zip(columns["pad_re"], columns["pad_im"])]
    assert ds_range.bandwidth(columns["frequency"], gain) == pytest.approx(1e6, rel=0.01)


def test_range_ends_where_bandwidth_halves(tmp_path):
    # 1 MHz from 0.3 to 1.6 V, 0.49 MHz outside, so the range is exactly 0.3 to 1.6 V
    def bandwidth(level):
        return 1e6 if 0.3 - 1e-9 <= level <= 1.6 + 1e-9 else 0.49e6

    figures = ds_range.measure(sweep(tmp_path, profile(bandwidth)))
    assert figures["range_low_v"] == pytest.approx(0.3)
    assert figures["range_high_v"] == pytest.approx(1.6)
    assert figures["bandwidth_mhz"] == pytest.approx(1.0, rel=0.01)


def test_half_the_bandwidth_still_counts(tmp_path):
    def bandwidth(level):
        if level > 1.9 + 1e-9:
            return 0.1e6
        return 1e6 if 0.3 - 1e-9 <= level <= 1.6 + 1e-9 else 0.51e6

    figures = ds_range.measure(sweep(tmp_path, profile(bandwidth)))
    assert figures["range_low_v"] == pytest.approx(0.0)
    assert figures["range_high_v"] == pytest.approx(1.9)


@pytest.mark.parametrize("sign", [1, -1])
def test_range_ends_where_the_read_error_passes_3_mv(tmp_path, sign):
    # 2.9 mV reads, 3.1 mV does not, whichever its sign
    def error(level):
        if level < 0.2 - 1e-9 or level > 1.5 + 1e-9:
            return sign * 3.1
        return sign * 2.9

    figures = ds_range.measure(sweep(tmp_path, profile(error=error)))
    assert figures["range_low_v"] == pytest.approx(0.2)
    assert figures["range_high_v"] == pytest.approx(1.5)
    assert figures["error_max_mv"] == pytest.approx(2.9)


# Worst picks, in both orders

@pytest.mark.parametrize("worst_level, other_level", [(0.2, 1.4), (1.4, 0.2)])
def test_least_bandwidth_in_the_specified_range(tmp_path, worst_level, other_level):
    def bandwidth(level):
        if abs(level - worst_level) < 1e-9:
            return 0.6e6
        if abs(level - other_level) < 1e-9:
            return 0.8e6
        return flat(level)

    figures = ds_range.measure(sweep(tmp_path, profile(bandwidth)))
    assert figures["bandwidth_min_mhz"] == pytest.approx(0.6, rel=0.01)
    assert figures["bandwidth_min_level_v"] == pytest.approx(worst_level)


@pytest.mark.parametrize("worst_level, other_level", [(0.3, 1.3), (1.3, 0.3)])
def test_largest_read_error_in_the_specified_range(tmp_path, worst_level, other_level):
    def error(level):
        if abs(level - worst_level) < 1e-9:
            return -2.5
        if abs(level - other_level) < 1e-9:
            return 2.0
        return 0.5

    figures = ds_range.measure(sweep(tmp_path, profile(error=error)))
    assert figures["error_max_mv"] == pytest.approx(2.5)
    assert figures["error_max_level_v"] == pytest.approx(worst_level)


# Records that must fail

def good_levels():
    return profile()


def test_good_record_passes(tmp_path):
    figures = ds_range.measure(sweep(tmp_path, good_levels()))
    assert figures["range_high_v"] == pytest.approx(1.9)


def test_range_that_reaches_the_top_of_the_sweep_fails(tmp_path):
    with pytest.raises(MeasureError, match="top of the sweep"):
        ds_range.measure(sweep(tmp_path, profile(bandwidth=lambda level: 1e6)))


def test_missing_level_list_fails(tmp_path):
    folder = sweep(tmp_path, good_levels())
    os.remove(os.path.join(folder, "ds_range.txt"))
    with pytest.raises(MeasureError, match="no such file"):
        ds_range.measure(folder)


def test_missing_sweep_fails(tmp_path):
    folder = sweep(tmp_path, good_levels())
    os.remove(os.path.join(folder, "ds_range_40.dat"))
    with pytest.raises(MeasureError, match="no such file"):
        ds_range.measure(folder)


@pytest.mark.parametrize("line, message", [
    ("12 0.3 abc\n", "not a number"),
    ("12 0.3\n", "fields"),
    ("12 0.3 nan\n", "finite"),
    ("13 0.3 0.5\n", "index"),
])
def test_garbled_level_list_fails(tmp_path, line, message):
    folder = sweep(tmp_path, good_levels())
    path = os.path.join(folder, "ds_range.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[13] = line
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasureError, match=message):
        ds_range.measure(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = sweep(tmp_path, good_levels())
    with open(os.path.join(folder, "ds_range_5.dat"), "a") as handle:
        handle.write("1e8 0.1 nan 1 0\n")
    with pytest.raises(MeasureError, match="nan"):
        ds_range.measure(folder)


def test_sweep_that_never_falls_3_db_fails(tmp_path):
    levels = good_levels()
    levels[32] = (levels[32][0], -0.5, 1e12)
    with pytest.raises(MeasureError, match="never falls"):
        ds_range.measure(sweep(tmp_path, levels))


def test_reference_that_misreads_fails(tmp_path):
    levels = good_levels()
    levels[32] = (levels[32][0], 3.5, 1e6)
    with pytest.raises(MeasureError, match="reference"):
        ds_range.measure(sweep(tmp_path, levels))


def test_script_fails_on_an_empty_folder(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert " = " not in result.stdout


def test_script_prints_the_figures(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, sweep(tmp_path, good_levels())],
                            capture_output=True, text=True)
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["range_low_v"]) == pytest.approx(0.0)
    assert float(printed["bandwidth_mhz"]) == pytest.approx(1.0, rel=0.01)


def test_railed_levels_beyond_the_range_are_not_measured(tmp_path):
    # Past 1.9 V the output is railed, reads far off, and its sweep never falls 3 dB
    def error(level):
        return -0.5 if level <= 1.9 + 1e-9 else 700.0

    folder = sweep(tmp_path, profile(error=error))
    for index in (77, 78, 79, 80):
        write(os.path.join(folder, f"ds_range_{index}.dat"), single_pole(1e12, dc_gain=1e-4))
    figures = ds_range.measure(folder)
    assert figures["range_high_v"] == pytest.approx(1.9)
