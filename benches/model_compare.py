#!/usr/bin/env python3
"""Settling of the model against the transistors after the same requests."""

import sys

import settle
from wrdata import MeasureError, read_wrdata

REQUESTS = ["v(req_s0)", "v(req_s1)", "v(req_byp)"]
BYPASS = "v(req_byp)"

# Edges of several requests that the deck moves together count as one.
SAME_EDGE_S = 10e-9


def request_edges(columns):
    """Times of every request edge, and whether each leaves a bypass requested."""
    for name in ["time", "v(tester)", *REQUESTS]:
        if name not in columns:
            raise MeasureError(f"column {name} missing")
    time = columns["time"]
    found = []
    for name in REQUESTS:
        column = columns[name]
        if max(column) - min(column) > 0.1:
            found.extend(settle.edges(time, column, 0.5 * (max(column) + min(column))))
    found.sort()
    starts = []
    for when in found:
        if not starts or when - starts[-1] > SAME_EDGE_S:
            starts.append(when)
    if not starts:
        raise MeasureError("no request edge found")

    bypass = columns[BYPASS]
    threshold = 0.5 * (max(bypass) + min(bypass)) if max(bypass) - min(bypass) > 0.1 else None
    edges = []
    for start in starts:
        after = next((value for t, value in zip(time, bypass) if t > start + SAME_EDGE_S), bypass[-1])
        edges.append((start, threshold is not None and after > threshold))
    return edges


def buffered_steps(columns):
    """(start, settling time, step size) after every request that ends in a buffered read.

    A step lasts until the next request edge. Entering a bypass is the tester's own
    step, so it is left out.
    """
    edges = request_edges(columns)
    time = columns["time"]
    ends = [start for start, _ in edges[1:]] + [time[-1]]
    steps = [(start, *settle.settle_time(time, columns["v(tester)"], start, end))
             for (start, bypass), end in zip(edges, ends) if not bypass]
    if not steps:
        raise MeasureError("no buffered read among the requests")
    return steps


def measured_steps(path):
    try:
        return buffered_steps(read_wrdata(path))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def pair_steps(transistor, model, slack=0.5e-6):
    """Steps of both records matched by their request time and sign."""
    pairs = []
    for start, duration, size in transistor:
        match = [m for m in model if abs(m[0] - start) <= slack and (m[2] > 0) == (size > 0)]
        if len(match) != 1:
            raise MeasureError(f"the model has {len(match)} steps to match the one at {start * 1e6:.3f} us")
        pairs.append(((start, duration, size), match[0]))
    if len(pairs) != len(model):
        raise MeasureError(f"the model has {len(model)} steps and the transistors {len(transistor)}")
    return pairs


def settle_error_pct(pairs):
    """Largest relative difference of the settling times over the paired steps."""
    if not pairs:
        raise MeasureError("no step to compare")
    worst = 0.0
    for (_, transistor, _), (_, model, _) in pairs:
        if transistor <= 0:
            raise MeasureError("a transistor step settles in no time")
        worst = max(worst, abs(model - transistor) / transistor * 100.0)
    return worst


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: model_compare.py TRANSISTOR_RECORD MODEL_RECORD")
    pairs = pair_steps(measured_steps(arguments[0]), measured_steps(arguments[1]))
    for (start, transistor, size), (_, model, _) in pairs:
        print(f"step at {start * 1e6:.3f} us of {size * 1e3:+.1f} mV: transistors {transistor * 1e6:.3f} us,"
              f" model {model * 1e6:.3f} us")
    print(f"settle_us = {max(p[0][1] for p in pairs) * 1e6:.4f}")
    print(f"model_settle_us = {max(p[1][1] for p in pairs) * 1e6:.4f}")
    print(f"settle_error_pct = {settle_error_pct(pairs):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model_compare: {error}", file=sys.stderr)
        sys.exit(1)
