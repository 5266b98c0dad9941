#!/usr/bin/env python3
"""Settling time of the tester's voltage after each channel request."""

import wrdata
from wrdata import MeasureError, read_wrdata, value_at

BAND_V = 1e-3
STEP_V = 0.5
STEP_TOLERANCE_V = 0.05


def edges(time, signal, threshold):
    """Times at which the signal crosses the threshold, either way."""
    found = []
    for index in range(1, len(time)):
        before = signal[index - 1] - threshold
        after = signal[index] - threshold
        if before * after < 0 or (before != 0 and after == 0):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def settle_time(time, signal, start, end, band=BAND_V):
    """Last time after start at which the signal lies outside final +- band.

    The final value is the signal at the end of the window. Returns the time
    from start, and the size of the step from the value at start.
    """
    final = value_at(time, signal, end)
    initial = value_at(time, signal, start)
    last_outside = start
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= end:
            continue
        before = abs(signal[index - 1] - final) - band
        after = abs(signal[index] - final) - band
        if after > 0:
            last_outside = min(time[index], end)
        elif before > 0:
            share = before / (before - after)
            last_outside = time[index - 1] + share * (time[index] - time[index - 1])
    return last_outside - start, final - initial


def settle_steps(columns, output, requests, band=BAND_V):
    """Settling time after every edge on any request column."""
    for name in [output, "time", *requests]:
        if name not in columns:
            raise MeasureError(f"column {name} missing")
    time = columns["time"]
    signal = columns[output]
    starts = []
    for name in requests:
        column = columns[name]
        threshold = 0.5 * (max(column) + min(column))
        if max(column) - min(column) > 0.1:
            starts.extend(edges(time, column, threshold))
    starts.sort()
    if not starts:
        raise MeasureError("no request edge found")
    ends = starts[1:] + [time[-1]]
    return [(start, *settle_time(time, signal, start, end, band)) for start, end in zip(starts, ends)]


def sized_steps(steps, step=STEP_V, tolerance=STEP_TOLERANCE_V):
    """The steps of the given size, either sign."""
    chosen = [entry for entry in steps if abs(abs(entry[2]) - step) <= tolerance]
    if not chosen:
        raise MeasureError(f"no step of {step} V found")
    return chosen


def worst_step(steps, step=STEP_V, tolerance=STEP_TOLERANCE_V):
    """Longest settling time over the steps of the given size, either sign."""
    return max(duration for _, duration, _ in sized_steps(steps, step, tolerance))


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: settle.py FILE, or SIGNOFF_DIR set with settle.dat in it")
    columns = read_wrdata(arguments[0])
    steps = settle_steps(columns, "v(tester)", ["v(req_s0)", "v(req_s1)"])
    for start, duration, size in steps:
        print(f"step at {start * 1e6:.3f} us of {size * 1e3:+.1f} mV settles in {duration * 1e6:.3f} us")
    print(f"settle_us = {worst_step(steps) * 1e6:.4f}")


if __name__ == "__main__":
    wrdata.run(main, "settle")
