#!/usr/bin/env python3
"""Datasheet curves from one run of signoff run signoff/bectap.toml."""

import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from wrdata import MeasureError, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def settling(run, out):
    folder = os.path.join(run, "spec", "model", "tt")
    transistor = read_wrdata(os.path.join(folder, "steps.dat"))
    model = read_wrdata(os.path.join(folder, "model_settle.dat"))
    fig, axes = figure()
    for columns, label, style in [(transistor, "transistors, core extracted", "-"), (model, "model", "--")]:
        points = [(t, v) for t, v in zip(columns["time"], columns["v(tester)"]) if 11.6e-6 <= t <= 17e-6]
        if not points:
            raise MeasureError("no settling record between 11.6 and 17 us")
        axes.plot([1e6 * t for t, _ in points], [v for _, v in points], style, label=label)
    axes.axvline(12.1, color="grey", lw=0.8)
    axes.set_xlabel("time (us), IN2 to IN1 requested at 12.1 us")
    axes.set_ylabel("tester voltage (V)")
    axes.set_title("Channel switch, 0.35 to 0.85 V, tt")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "datasheet_settle.png"))


def phase_margin(run, out):
    rows = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "phase_margin":
                continue
            match = re.fullmatch(r"(\S+) cpad=([0-9.]+)p vcm=([0-9.]+)", row["where"])
            if not match:
                raise MeasureError(f"unreadable phase margin entry {row['where']}")
            corner, cpad, vcm = match.group(1), float(match.group(2)), match.group(3)
            rows.setdefault((corner, vcm), []).append((cpad, float(row["value"])))
    if not rows:
        raise MeasureError("values.csv holds no phase margin")
    fig, axes = figure()
    for (corner, vcm), points in sorted(rows.items()):
        points.sort()
        axes.plot([c for c, _ in points], [m for _, m in points], "o-" if vcm == "0.2" else "s--",
                  color=COLOURS.get(corner), label=f"{corner}, input {vcm} V")
    axes.axhline(55, color="black", lw=0.8)
    axes.set_xlabel("pad capacitance (pF)")
    axes.set_ylabel("phase margin (deg)")
    axes.set_title("Buffer loop, core extracted")
    axes.legend(fontsize=7)
    save(fig, os.path.join(out, "datasheet_phase_margin.png"))


def bypass(run, out):
    fig, axes = figure()
    for corner in CORNERS:
        columns = read_wrdata(os.path.join(run, "spec", "model", corner, "switch.dat"))
        volts = columns["v(node)"]
        ohms = [p + r for p, r in zip(columns["r_path"], columns["r_protect"])]
        axes.plot(volts, [1e-3 * r for r in ohms], color=COLOURS[corner], label=corner)
    axes.axhline(2.5, color="black", lw=0.8)
    axes.set_xlabel("node voltage (V)")
    axes.set_ylabel("node pin to pad (kohm)")
    axes.set_title("Bypass path, schematic")
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "datasheet_bypass.png"))


def offset(run, out):
    values = []
    for log in sorted(glob.glob(os.path.join(run, "spec", "offset", "tt_temp_27_sample_*", "run.log"))):
        found = [line for line in open(log) if line.startswith("offset_mv = ")]
        if len(found) != 1:
            raise MeasureError(f"{log}: no single offset_mv line")
        values.append(float(found[0].split("=")[1]))
    if len(values) < 10:
        raise MeasureError(f"only {len(values)} offset samples found")
    mean = sum(values) / len(values)
    sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
    fig, axes = figure()
    axes.hist(values, bins=12, color="tab:blue", edgecolor="black")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Untrimmed offset, core extracted, tt, 27 C: sigma {sigma:.2f} mV over {len(values)}")
    axes.title.set_fontsize(9)
    save(fig, os.path.join(out, "datasheet_offset.png"))


def sample_figures(log, names):
    found = {}
    for line in open(log):
        name, _, value = line.partition(" = ")
        if name in names:
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{log}: no {', '.join(missing)}")
    return found


def trim(run, out):
    folders = {27: "tt_sample_*", -40: "tt_temp_-40_sample_*", 125: "tt_temp_125_sample_*"}
    fig, axes = figure()
    for position, (temp, pattern) in enumerate(sorted(folders.items())):
        logs = sorted(glob.glob(os.path.join(run, "spec", "trim", pattern, "run.log")))
        if len(logs) < 10:
            raise MeasureError(f"only {len(logs)} trim samples at {temp} C")
        values = [sample_figures(log, ["untrimmed_here_mv", "trimmed_mv"]) for log in logs]
        for offset, name, colour in [(-0.15, "untrimmed_here_mv", "tab:grey"), (0.15, "trimmed_mv", "tab:blue")]:
            axes.plot([position + offset] * len(values), [v[name] for v in values], "o", ms=3,
                      color=colour, alpha=0.7, label=None if position else name.split("_")[0])
    axes.set_xticks([0, 1, 2], ["-40 C", "27 C", "125 C"])
    axes.set_ylabel("input offset (mV)")
    axes.set_title("Offset of 40 samples before and after the 27 C trim, core extracted, tt", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, os.path.join(out, "datasheet_trim.png"))


def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: plot_datasheet.py SIGNOFF_RUN_FOLDER OUT_FOLDER")
    run, out = arguments
    for plot in (settling, phase_margin, bypass, offset, trim):
        plot(run, out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
