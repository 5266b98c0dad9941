"""Sweep the 5 V devices in ngspice and write the gm/ID tables."""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .lookup import COLUMNS, table_name

DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
LENGTHS_UM = (0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 8, 12, 16)
DRAIN_VOLTS = (0.5, 1.5)
GATE_STOP_V = 3.3
GATE_STEP_V = 0.01
QUANTITIES = ("id", "gm", "gds", "cgg")

# Reference device
# One 10 um finger sits inside a single width bin of both model cards. Its
# drain and source are contacted diffusions reaching 0.29 um past the gate.
WIDTH_UM = 10.0
DIFFUSION_UM = 0.29

# Below this density the drain current is mostly junction and gate leakage, so
# gm/ID there says nothing about the channel and the curve starts above it.
DENSITY_FLOOR_A_UM = 1e-12

# Deep in weak inversion gm/ID stays flat within a few 1e-5 while the current
# falls by decades, so the curve starts at the last point within 0.5 % of the
# peak. Points are kept only where gm/ID falls at the written precision.
PLATEAU = 0.995
DIGITS = 8


def library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def instances():
    """(instance, length, drain voltage) of every device in one sweep deck."""
    pairs = [(length, volts) for length in LENGTHS_UM for volts in DRAIN_VOLTS]
    return [(f"x{index}", length, volts) for index, (length, volts) in enumerate(pairs)]


def probe(device, instance, quantity):
    return f"@m.{instance}.m{DEVICES[device]}[{quantity}]"


def drain_node(volts):
    return f"drain{round(volts * 1000)}mv"


def deck(device, corner, temp):
    sign = -1 if device == "pfet" else 1
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [f"* gm/ID sweep of {DEVICES[device]} at {corner}, {temp} C",
             f".lib {library()} {corner}",
             f".temp {temp}",
             "",
             "vgate gate 0 0"]
    lines += [f"v{drain_node(volts)} {drain_node(volts)} 0 {sign * volts:g}" for volts in DRAIN_VOLTS]
    for name, length, volts in instances():
        lines.append(f"{name} {drain_node(volts)} gate 0 0 {DEVICES[device]} W={WIDTH_UM:g} L={length:g} nf=1 "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    probes = [probe(device, name, quantity) for name, _, _ in instances() for quantity in QUANTITIES]
    lines += ["",
              ".control",
              "set num_threads=1",
              "save " + " ".join(probes),
              f"dc vgate 0 {sign * GATE_STOP_V:g} {sign * GATE_STEP_V:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "wrdata sweep.txt " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_name(device, corner, temp):
    return Path(table_name(device, corner, temp)).stem


def simulate(folder, text):
    """Run one sweep deck in its folder, unless the same deck already ran there."""
    folder.mkdir(parents=True, exist_ok=True)
    deck_file, result = folder / "sweep.sp", folder / "sweep.txt"
    if result.exists() and deck_file.exists() and deck_file.read_text() == text:
        return folder
    result.unlink(missing_ok=True)
    deck_file.write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not result.exists():
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode}); see {folder / 'ngspice.log'}")
    return folder


def read_sweep(path, device):
    """{(length, drain voltage): {"vgs": ..., "id": ..., ...}} from a wrdata file."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    column = {name: data[:, index] for index, name in enumerate(names)}
    curves = {}
    for name, length, volts in instances():
        curve = {"vgs": np.abs(data[:, 0])}
        for quantity in QUANTITIES:
            curve[quantity] = np.abs(column[probe(device, name, quantity)])
        curves[(length, volts)] = curve
    return curves


def branch(curve):
    """Rows of one curve from weak to strong inversion, with gm/ID falling throughout."""
    id_w = curve["id"] / WIDTH_UM
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = curve["gm"] / curve["id"]
    usable = np.flatnonzero((id_w > DENSITY_FLOOR_A_UM) & np.isfinite(gm_id))
    if usable.size == 0:
        raise ValueError("no point above the density floor")
    peak = usable[np.argmax(gm_id[usable])]
    start = peak
    while start + 1 < len(gm_id) and gm_id[start + 1] >= PLATEAU * gm_id[peak]:
        start += 1
    written = np.array([float(f"{value:.{DIGITS - 1}e}") for value in gm_id])
    keep, lowest = [], math.inf
    for index in range(start, len(gm_id)):
        if written[index] < lowest:
            keep.append(index)
            lowest = written[index]
    keep = np.array(keep[::-1])
    return {"gm_id": gm_id[keep],
            "id_w": id_w[keep],
            "vgs": curve["vgs"][keep],
            "gm_gds": curve["gm"][keep] / curve["gds"][keep],
            "ft": curve["gm"][keep] / (2 * math.pi * curve["cgg"][keep])}


def table_text(device, corner, temp, curves):
    lines = [f"# gm/ID table of {DEVICES[device]}, written by the gm/ID sweep",
             f"# device = {device}",
             f"# corner = {corner}",
             f"# temp = {temp}",
             f"# width_um = {WIDTH_UM:g}",
             "# units: id_w A/um, vgs V (magnitude), gm_gds V/V, ft Hz",
             ",".join(COLUMNS)]
    for (length, volts), curve in sorted(curves.items()):
        rows = branch(curve)
        for index in range(len(rows["gm_id"])):
            lines.append(",".join([f"{length:g}", f"{volts:g}"] + [f"{rows[name][index]:.{DIGITS - 1}e}" for name in COLUMNS[2:]]))
    return "\n".join(lines) + "\n"


def write_if_changed(path, text):
    if not (path.exists() and path.read_text() == text):
        path.write_text(text)


def build(out, jobs):
    runs, tables = out / "runs", out / "tables"
    tables.mkdir(parents=True, exist_ok=True)
    points = [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPERATURES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {point: pool.submit(simulate, runs / run_name(*point), deck(*point)) for point in points}
        failures = []
        for point, future in futures.items():
            try:
                folder = future.result()
                curves = read_sweep(folder / "sweep.txt", point[0])
                write_if_changed(tables / table_name(*point), table_text(*point, curves))
            except (RuntimeError, ValueError, KeyError) as error:
                failures.append(f"{run_name(*point)}: {error}")
    if failures:
        raise SystemExit("gm/ID sweep failed:\n  " + "\n  ".join(failures))
    print(f"gm/ID tables: {len(points)} in {tables}")


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)) // 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid tables", description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/gmid"), help="build folder (runs/ and tables/)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("GMID_JOBS", 0)) or default_jobs(),
                        help="ngspice runs at once (default: half the CPUs)")
    arguments = parser.parse_args(argv)
    build(arguments.out, min(max(1, arguments.jobs), default_jobs()))


if __name__ == "__main__":
    sys.exit(main())
