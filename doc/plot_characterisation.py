#!/usr/bin/env python3
"""PSRR and Kelvin curves of the datasheet from the runs of make datasheet-figures."""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from wrdata import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def rejection(path):
    columns = read_wrdata(path)
    for name in ("frequency", "pad_re", "pad_im"):
        if name not in columns:
            raise MeasureError(f"{path}: column {name} missing")
    points = []
    for frequency, real, imaginary in zip(columns["frequency"], columns["pad_re"], columns["pad_im"]):
        gain = math.hypot(real, imaginary)
        if gain == 0:
            raise MeasureError(f"{path}: zero gain at {frequency:g} Hz")
        points.append((frequency, -20 * math.log10(gain)))
    return points


def kelvin(path):
    columns = read_wrdata(path)
    for name in ("drop_mv", "error_uv"):
        if name not in columns:
            raise MeasureError(f"{path}: column {name} missing")
    if len(columns["drop_mv"]) < 10:
        raise MeasureError(f"{path}: only {len(columns['drop_mv'])} points")
    return list(zip(columns["drop_mv"], columns["error_uv"]))


def draw_corners(runs, out, bench, read, labels, logarithmic=False):
    """One curve a corner from each corner's run of a bench, as (x, y) points."""
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    plot = axes.semilogx if logarithmic else axes.plot
    for corner in CORNERS:
        points = read(os.path.join(runs, corner, "spec", bench, corner, f"{bench}.dat"))
        plot([x for x, _ in points], [y for _, y in points], color=COLOURS[corner], label=corner)
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")


def kelvin_main(runs, out):
    draw_corners(runs, out, "ds_kelvin", kelvin,
                 ("forced path's drop, PAD to IN3 (mV)", "PADS - IN3 (uV)",
                  "Kelvin read of the LDO rail in a bypass, schematic"))


def main(runs, out):
    draw_corners(runs, out, "ds_psrr", rejection,
                 ("ripple frequency on VDDA (Hz)", "PSRR to the pad (dB)",
                  "Buffered read of IN0 at 1.2 V, schematic"), logarithmic=True)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    draw = main
    if arguments and arguments[0] == "--kelvin":
        draw = kelvin_main
        arguments = arguments[1:]
    if len(arguments) != 2:
        print("usage: plot_characterisation.py [--kelvin] RUNS OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        draw(arguments[0], arguments[1])
    except MeasureError as error:
        print(f"plot_characterisation: {error}", file=sys.stderr)
        sys.exit(1)
