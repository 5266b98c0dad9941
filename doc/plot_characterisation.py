#!/usr/bin/env python3
"""PSRR curve of the datasheet from the ds_psrr runs of make datasheet-figures."""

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


def main(runs, out):
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, which="both", alpha=0.3)
    for corner in CORNERS:
        path = os.path.join(runs, corner, "spec", "ds_psrr", corner, "ds_psrr.dat")
        points = rejection(path)
        axes.semilogx([f for f, _ in points], [r for _, r in points], color=COLOURS[corner], label=corner)
    axes.set_xlabel("ripple frequency on VDDA (Hz)")
    axes.set_ylabel("PSRR to the pad (dB)")
    axes.set_title("Buffered read of IN0 at 1.2 V, schematic")
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_characterisation.py RUNS OUT.png", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        print(f"plot_characterisation: {error}", file=sys.stderr)
        sys.exit(1)
