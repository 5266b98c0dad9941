#!/usr/bin/env python3
"""Input range and closed-loop bandwidth of a buffered read, from the ds_range record."""

import math
import os
import sys

from wrdata import MeasureError, read_wrdata

# The bandwidth is judged against its value in the middle of the specified input
# range (0.2 to 1.4 V), and a level stays in range while it keeps half of that.
REFERENCE_V = 0.8
SPECIFIED_V = (0.2, 1.4)
BANDWIDTH_SHARE = 0.5
ERROR_MV = 3.0
LEVEL_TOLERANCE_V = 1e-3


def read_levels(path):
    """(index, level in V, read error in mV) of every line of ds_range.txt, in order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["index", "level_v", "error_mv"]:
        raise MeasureError(f"{path}: not a level list")
    levels = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 3")
        try:
            index, level, error = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not (math.isfinite(level) and math.isfinite(error)):
            raise MeasureError(f"{path}:{number}: not a finite number")
        if index != len(levels):
            raise MeasureError(f"{path}:{number}: index {index}, expected {len(levels)}")
        if levels and level <= levels[-1][1]:
            raise MeasureError(f"{path}:{number}: level {level} V does not rise")
        levels.append((index, level, error))
    if len(levels) < 3:
        raise MeasureError(f"{path}: fewer than three levels")
    return levels


def bandwidth(frequency, gain):
    """-3 dB frequency against the gain at the lowest frequency, interpolated in log f and dB."""
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise MeasureError("sweep too short")
    if min(gain) <= 0:
        raise MeasureError("zero gain in the sweep")
    floor_db = 20 * math.log10(gain[0]) - 20 * math.log10(2) / 2
    for index in range(1, len(frequency)):
        before = 20 * math.log10(gain[index - 1]) - floor_db
        after = 20 * math.log10(gain[index]) - floor_db
        if after < 0 <= before:
            share = before / (before - after)
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            return 10 ** (low + share * (high - low))
    raise MeasureError("gain never falls 3 dB within the sweep")


def read_sweep(path):
    """Frequencies and gains from the node to the pad of one level's AC sweep."""
    columns = read_wrdata(path)
    for name in ("frequency", "pad_re", "pad_im", "node_re", "node_im"):
        if name not in columns:
            raise MeasureError(f"{path}: column {name} missing")
    gain = []
    for pad_re, pad_im, node_re, node_im in zip(columns["pad_re"], columns["pad_im"],
                                                columns["node_re"], columns["node_im"]):
        source = math.hypot(node_re, node_im)
        if source == 0:
            raise MeasureError(f"{path}: no signal at the node")
        gain.append(math.hypot(pad_re, pad_im) / source)
    return columns["frequency"], gain


class Bandwidths:
    """Bandwidth of each level, taken only where it is asked for.

    Far outside the range the buffer is railed, its gain is near zero and need
    not fall 3 dB in the sweep, so such levels are never measured.
    """

    def __init__(self, paths):
        self.paths = paths
        self.sweeps = [read_sweep(path) for path in paths]
        self.found = {}

    def __len__(self):
        return len(self.sweeps)

    def __getitem__(self, position):
        if position not in self.found:
            try:
                self.found[position] = bandwidth(*self.sweeps[position])
            except MeasureError as error:
                raise MeasureError(f"{self.paths[position]}: {error}") from None
        return self.found[position]


def level_of(levels, volts):
    for position, (_, level, _) in enumerate(levels):
        if abs(level - volts) <= LEVEL_TOLERANCE_V:
            return position
    raise MeasureError(f"no level at {volts} V in the sweep")


def read_range(levels, bandwidths):
    """Figures of the sweep: levels as read_levels gives them, and their bandwidths in Hz.

    The range is the unbroken run of levels around the reference that read within
    ERROR_MV and keep BANDWIDTH_SHARE of the reference's bandwidth. Its ends are
    the last levels that pass, so they are exact to one step of the sweep.
    """
    reference = level_of(levels, REFERENCE_V)
    reference_hz = bandwidths[reference]
    if abs(levels[reference][2]) > ERROR_MV:
        raise MeasureError(f"the reference level reads {levels[reference][2]:.3f} mV off")

    def passes(position):
        return abs(levels[position][2]) <= ERROR_MV and bandwidths[position] >= BANDWIDTH_SHARE * reference_hz

    low = reference
    while low > 0 and passes(low - 1):
        low -= 1
    high = reference
    while high < len(levels) - 1 and passes(high + 1):
        high += 1
    if high == len(levels) - 1:
        raise MeasureError("the range reaches the top of the sweep")

    first, last = level_of(levels, SPECIFIED_V[0]), level_of(levels, SPECIFIED_V[1])
    worst = min(range(first, last + 1), key=lambda position: bandwidths[position])
    worst_error = max(range(first, last + 1), key=lambda position: abs(levels[position][2]))
    return {
        "range_low_v": levels[low][1],
        "range_high_v": levels[high][1],
        "bandwidth_mhz": reference_hz / 1e6,
        "bandwidth_min_mhz": bandwidths[worst] / 1e6,
        "bandwidth_min_level_v": levels[worst][1],
        "error_max_mv": abs(levels[worst_error][2]),
        "error_max_level_v": levels[worst_error][1],
    }


def measure(folder):
    levels = read_levels(os.path.join(folder, "ds_range.txt"))
    bandwidths = Bandwidths([os.path.join(folder, f"ds_range_{index}.dat") for index, _, _ in levels])
    return read_range(levels, bandwidths)


def main(arguments):
    if len(arguments) == 1:
        folder = arguments[0]
    elif not arguments and "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
    else:
        raise MeasureError("usage: ds_range.py FOLDER, or SIGNOFF_DIR set with ds_range.txt in it")
    for name, value in measure(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"ds_range: {error}", file=sys.stderr)
        sys.exit(1)
