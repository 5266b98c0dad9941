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

# A bus B channel closes as a follower in up to about 30 us, so an edge that closes
# one owns the record this long. Only the next bus B edge ends it early, because
# bus A may change channel while bus B's input is still charging PADS.
WINDOW_B_S = 30e-6

CHANNELS = 4
SELECTS = ["sel0", "sel1", "sel2", "sel3"]
BUS_B_SELECTS = ["selb0", "selb1", "selb2", "selb3"]
BUS_B_CONTROLS = BUS_B_SELECTS + ["pathb"]
CONTROLS = SELECTS + ["buf_en", "bypass"] + BUS_B_CONTROLS

# T-switch instance in XMUX and gate line of each bus, by channel
SWITCHES = {"A": ("xt", "on"), "B": ("xs", "son")}
BUS_NODES = ["xdut.bus", "xdut.padi", "xdut.busb", "xdut.padsi"]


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
    no kick. Every other input still counts, the one that a read selects next too,
    and so does every input that bus B joins to PADS.
    """
    if not any(name == "bypass" for _, name, _ in group):
        return set()
    return {int(name[3:]) for _, name, _ in group if name in SELECTS}


def closes_bus_b(group):
    return any(name in BUS_B_SELECTS and direction == "rise" for _, name, direction in group)


def touches_bus_b(group):
    return any(name in BUS_B_CONTROLS for _, name, _ in group)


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

    # A sample inside two windows stays with the earlier edge, which for a bus B
    # channel still closing is its own select.
    worst = None
    for number, group in enumerate(groups):
        start = group[0][0]
        later = groups[number + 1:]
        if closes_bus_b(group):
            end = start + WINDOW_B_S
            later = [other for other in later if touches_bus_b(other)]
        else:
            end = start + WINDOW_S
        if later:
            end = min(end, later[0][0][0])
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


def conduction_intervals(columns, channel, bus="A"):
    """Intervals in which either input-side series device of a channel conducts."""
    instance, line = SWITCHES[bus]
    time = columns["time"]
    pin = column(columns, f"in{channel}")
    middle = column(columns, f"xdut.xmux.{instance}{channel}.mid")
    gate = column(columns, f"xdut.{line}{channel}")
    gate_bar = column(columns, f"xdut.{line}{channel}b")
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


def least_break(columns, bus="A"):
    """Least time from one channel of a bus leaving conduction to another entering it.

    Negative when two channels conduct at once. Returns (break in s, channel that
    left, channel that entered, entry time), or None when the bus never changes
    channel.
    """
    intervals = [conduction_intervals(columns, channel, bus) for channel in range(CHANNELS)]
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
    return least


def least_breaks(columns):
    """Least break of bus A and of bus B, bus B's None where it keeps its channel.

    Every record changes bus A's channel, while a bench of bus A alone, such as the
    disable bench, never moves bus B. Only bus A's absence is an error.
    """
    bus_a = least_break(columns, "A")
    if bus_a is None:
        raise MeasureError("no channel change found on bus A")
    return bus_a, least_break(columns, "B")


def lowest_bus(columns):
    """Lowest of BUS, PADI, BUSB and PADSI from the first controller edge on.

    Returns (volts, node, time).
    """
    time = columns["time"]
    start = control_edges(columns)[0][0]
    lowest = None
    for name in BUS_NODES:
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

    breaks = least_breaks(columns)
    for bus, found in zip(SWITCHES, breaks):
        if found is None:
            print(f"kick: bus {bus} never changes channel")
            continue
        gap, leaving, entering, entry = found
        print(f"kick: bus {bus} least break {gap * 1e9:.2f} ns from channel {leaving} to"
              f" channel {entering}, entering at {entry * 1e6:.4f} us")
    gap = min(found[0] for found in breaks if found is not None)

    volts, node, low_time = lowest_bus(columns)
    print(f"kick: lowest {node[5:].upper()} {volts * 1e3:+.1f} mV at {low_time * 1e6:.4f} us")
    print(f"peak_mv = {abs(deviation) * 1e3:.2f}")
    print(f"break_ns = {gap * 1e9:.2f}")
    print(f"bus_min_v = {volts:.4f}")


if __name__ == "__main__":
    wrdata.run(main, "kick")
