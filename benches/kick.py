#!/usr/bin/env python3
"""Input kick and break-before-make of the kick bench, from its wrdata record."""

import math

import wrdata
from wrdata import MeasureError, read_wrdata

# A series device counts as conducting once its gate is more than this past the
# signal (VGS of the NMOS, VSG of the PMOS), taken against the lower or higher of
# its two terminals. It lies below any threshold of the 5 V devices, so the break
# comes out short rather than long.
CONDUCTION_V = 0.4

# Each controller edge owns the record from the edge to the next edge or this long
# after it, whichever comes first. The bench moves its sources only outside.
WINDOW_S = 4e-6

CHANNELS = 4
CONTROLS = ["sel0", "sel1", "sel2", "sel3", "buf_en", "bypass"]


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"column {name} missing")


def control_edges(columns):
    """(time, name, direction) of every controller output edge, in time order."""
    time = columns["time"]
    found = []
    for name in CONTROLS:
        signal = column(columns, name)
        threshold = 0.5 * (max(signal) + min(signal))
        if max(signal) - min(signal) < 0.5:
            continue
        for index in range(1, len(time)):
            before = signal[index - 1] - threshold
            after = signal[index] - threshold
            if before < 0 <= after or before >= 0 > after:
                share = before / (before - after)
                when = time[index - 1] + share * (time[index] - time[index - 1])
                found.append((when, name, "rise" if after >= 0 else "fall"))
    found.sort()
    if not found:
        raise MeasureError("no controller edge found")
    return found


def bypassed_channels(group):
    """Channels that a group of edges joins to or takes from the pad through the bypass.

    The tester's 20 pF is then joined to that input on purpose, so its disturbance is
    no kick. Every other input still counts, the one that a read selects next too.
    """
    if not any(name == "bypass" for _, name, _ in group):
        return set()
    return {int(name[3:]) for _, name, _ in group if name.startswith("sel")}


def peak_kick(columns):
    """Worst |input - source| in the windows after the controller edges.

    Returns (deviation in V with its sign, input, edge name, edge direction, edge
    time, time of the peak).
    """
    time = columns["time"]
    edges = control_edges(columns)
    # Edges closer than a few ns are one switching event of the controller.
    groups = []
    for edge in edges:
        if groups and edge[0] - groups[-1][0][0] < 20e-9:
            groups[-1].append(edge)
        else:
            groups.append([edge])
    worst = None
    for number, group in enumerate(groups):
        start = group[0][0]
        end = start + WINDOW_S
        if number + 1 < len(groups):
            end = min(end, groups[number + 1][0][0])
        label = " and ".join(f"{name} {direction}" for _, name, direction in group)
        skipped = bypassed_channels(group)
        for channel in range(CHANNELS):
            if channel in skipped:
                continue
            pin = column(columns, f"in{channel}")
            source = column(columns, f"node{channel}")
            for index, when in enumerate(time):
                if when < start or when > end:
                    continue
                deviation = pin[index] - source[index]
                if worst is None or abs(deviation) > abs(worst[0]):
                    worst = (deviation, channel, label, start, when)
    if worst is None:
        raise MeasureError("no sample inside any edge window")
    return worst


def conduction_intervals(columns, channel):
    """Intervals in which either input-side series device of a channel conducts."""
    time = columns["time"]
    pin = column(columns, f"in{channel}")
    middle = column(columns, f"xdut.xmux.xt{channel}.mid")
    gate = column(columns, f"xdut.on{channel}")
    gate_bar = column(columns, f"xdut.on{channel}b")
    intervals = []
    start = None
    for index, when in enumerate(time):
        low = min(pin[index], middle[index])
        high = max(pin[index], middle[index])
        on = gate[index] - low > CONDUCTION_V or high - gate_bar[index] > CONDUCTION_V
        if on and start is None:
            start = when
        elif not on and start is not None:
            intervals.append((start, when))
            start = None
    if start is not None:
        intervals.append((start, math.inf))
    return intervals


def least_break(columns):
    """Least time from one channel leaving conduction to another entering it.

    Negative when two channels conduct at once. Returns (break in s, channel that
    left, channel that entered, entry time).
    """
    intervals = [conduction_intervals(columns, channel) for channel in range(CHANNELS)]
    least = None
    for entering in range(CHANNELS):
        for entry, _ in intervals[entering]:
            before = [
                (end, leaving)
                for leaving in range(CHANNELS)
                if leaving != entering
                for begin, end in intervals[leaving]
                if begin < entry
            ]
            if not before:
                continue
            end, leaving = max(before)
            gap = entry - end
            if least is None or gap < least[0]:
                least = (gap, leaving, entering, entry)
    if least is None:
        raise MeasureError("no channel change found")
    return least


def lowest_bus(columns):
    """Lowest of BUS and PADI from the first controller edge on, with its node and time."""
    time = columns["time"]
    start = control_edges(columns)[0][0]
    lowest = None
    for name in ("xdut.bus", "xdut.padi"):
        signal = column(columns, name)
        for index, when in enumerate(time):
            if when >= start and (lowest is None or signal[index] < lowest[0]):
                lowest = (signal[index], name, when)
    if lowest is None:
        raise MeasureError("no sample after the first controller edge")
    return lowest


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: kick.py FILE, or SIGNOFF_DIR set with kick.dat in it")
    columns = read_wrdata(arguments[0])
    if "time" not in columns:
        raise MeasureError("column time missing")
    deviation, channel, label, start, when = peak_kick(columns)
    print(f"kick: worst on in{channel}, {deviation * 1e3:+.1f} mV at {when * 1e6:.4f} us,"
          f" after {label} at {start * 1e6:.4f} us")
    gap, leaving, entering, entry = least_break(columns)
    print(f"kick: least break from channel {leaving} to channel {entering},"
          f" entering at {entry * 1e6:.4f} us")
    volts, node, low_time = lowest_bus(columns)
    print(f"kick: lowest {node[5:].upper()} {volts * 1e3:+.1f} mV at {low_time * 1e6:.4f} us")
    print(f"peak_mv = {abs(deviation) * 1e3:.2f}")
    print(f"break_ns = {gap * 1e9:.2f}")
    print(f"bus_min_v = {volts:.4f}")


if __name__ == "__main__":
    wrdata.run(main, "kick")
