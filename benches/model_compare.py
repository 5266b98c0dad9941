#!/usr/bin/env python3
"""Settling of the model against the transistors after the same channel switches."""

import sys

import settle
from wrdata import MeasureError, read_wrdata

REQUESTS = ["v(req_s0)", "v(req_s1)"]


def measured_steps(path):
    """(start, settling time, step size) of every 0.5 V step in a record."""
    steps = settle.settle_steps(read_wrdata(path), "v(tester)", REQUESTS)
    try:
        return settle.sized_steps(steps)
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
