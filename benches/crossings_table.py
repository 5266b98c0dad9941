#!/usr/bin/env python3
"""Write doc/crossings.md from the logs of make crossings."""

import argparse
import datetime
import itertools
import math
import os
import re
import statistics
import sys
import tomllib

GENERATOR = "benches/crossings_table.py"


class TableError(Exception):
    pass


# Configuration

def load_config(path, root="."):
    """Corners, rows and cells of a configuration and of everything it includes."""
    with open(os.path.join(root, path), "rb") as handle:
        data = tomllib.load(handle)
    own = [corner["name"] for corner in data.get("corner", [])]
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    specs = list(data.get("spec", []))
    layouts = {}
    library = data.get("library", {})
    for cell in library.get("cells", []):
        layouts[cell] = library.get("layout", "")
    for cell in data.get("cell", []):
        layouts[cell["name"]] = cell.get("layout", library.get("layout", ""))
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    for name in included:
        inner = load_config(name, root)
        corners.update(inner["corners"])
        specs += inner["specs"]
        for cell, layout in inner["layouts"].items():
            layouts.setdefault(cell, layout)
    return {"own_corners": own, "corners": corners, "specs": specs, "layouts": layouts}


def rows_of(specs, bench):
    rows = [spec for spec in specs if spec["figure"].split(".", 1)[0] == bench]
    if not rows:
        raise TableError(f"no row of the configuration has a figure of bench {bench}")
    return rows


def expected_points(rows):
    """Settings that one run of a bench prints, from the rows without samples."""
    sweeps = {}
    for row in rows:
        if row.get("samples"):
            continue
        for name, values in row.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            sweeps.setdefault(name, [])
            for value in values:
                if str(value) not in sweeps[name]:
                    sweeps[name].append(str(value))
    names = list(sweeps)
    return {" ".join(f"{name}={value}" for name, value in zip(names, combination))
            for combination in itertools.product(*(sweeps[name] for name in names))}


# Logs of signoff sim

def parse_number(text, where):
    """A figure as printed, or None where signoff printed none for a run that gave no value."""
    if text == "none":
        return None
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number") from None
    if math.isnan(value) or math.isinf(value):
        raise TableError(f"{where}: the figure is {text}")
    return value


def read_run(path, bench, corner, figures, points):
    """Each figure of a bench at one corner, as a list of (setting, value)."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such log, so {bench} did not run at {corner}")
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: [\w.]+=\S+)*): (.*)$")
    found = {figure: [] for figure in figures}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = pattern.match(line.rstrip("\n"))
            if not match:
                continue
            setting = match.group(1).strip()
            printed = {}
            for item in match.group(2).split(", "):
                name, sign, value = item.partition("=")
                if sign:
                    printed[name.strip()] = value.strip()
            for figure in figures:
                if figure not in printed:
                    raise TableError(f"{path}:{number}: no {figure} in the line")
                value = parse_number(printed[figure], f"{path}:{number}: {figure}")
                found[figure].append((setting, value))
    for figure, values in found.items():
        settings = [setting for setting, _ in values]
        if not values:
            raise TableError(f"{path}: {bench} printed no {figure} at {corner}")
        if len(set(settings)) != len(settings) or set(settings) != points:
            raise TableError(f"{path}: {figure} printed at {sorted(settings)}, "
                             f"expected {sorted(points)}")
    return found


def read_netlists(path):
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^Not a sign-off\. (.*); runs in ", line)
            if match:
                return match.group(1)
    raise TableError(f"{path}: no line names the netlists that were simulated")


def read_samples(folder, bench, corner, figure, count):
    """The figure of every mismatch sample of one bench, in sample order."""
    runs = os.path.join(folder, "spec", bench)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = {}
    if os.path.isdir(runs):
        for name in os.listdir(runs):
            match = pattern.match(name)
            if match:
                samples[int(match.group(1))] = os.path.join(runs, name)
    if sorted(samples) != list(range(1, count + 1)):
        raise TableError(f"{runs}: {len(samples)} mismatch samples at {corner}, expected {count}")
    line = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$")
    values = []
    for index in sorted(samples):
        printed = None
        for log in ("run.log", "post.log"):
            path = os.path.join(samples[index], log)
            if os.path.isfile(path):
                with open(path) as handle:
                    for text in handle:
                        match = line.match(text)
                        if match:
                            printed = (path, match.group(1))
        if printed is None:
            raise TableError(f"{samples[index]}: sample {index} printed no {figure}")
        values.append(parse_number(printed[1], f"{printed[0]}: {figure}"))
    return values


# Marks

def margin(row, value):
    """Distance inside the row's limits, negative where a limit is missed."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row and "min" not in row:
        # A lone max bounds the size of the figure, so a negative offset or
        # current never meets it by its sign alone.
        margins.append(row["max"] - abs(value))
    elif "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise TableError(f"row {row['name']} has no limit")
    return min(margins)


def worst(row, values):
    """The (setting, value) with the least margin against the row, a missing value first."""
    missing = [item for item in values if item[1] is None]
    if missing:
        return missing[0]
    return min(values, key=lambda item: margin(row, item[1]))


def mark(row, value):
    if value is None:
        return "not measured"
    verdict = "met" if margin(row, value) >= 0 else "missed"
    return f"stretch {verdict}" if row.get("stretch") else verdict


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts)


# Document

def build(config_path, runs, benches, spread, spread_corner, samples, root="."):
    config = load_config(config_path, root)
    crossings = config["own_corners"]
    if not crossings:
        raise TableError(f"{config_path} adds no corner")
    if samples < 2:
        raise TableError(f"a spread needs at least 2 samples, not {samples}")
    if spread_corner not in config["corners"]:
        raise TableError(f"{config_path} has no corner {spread_corner}")

    table = []
    misses = []
    netlists = set()
    for bench in benches:
        rows = rows_of(config["specs"], bench)
        figures = sorted({row["figure"].split(".", 1)[1] for row in rows})
        points = expected_points(rows)
        results = {}
        for corner in crossings:
            path = os.path.join(runs, "runs", bench, f"{corner}.log")
            results[corner] = read_run(path, bench, corner, figures, points)
            netlists.add(read_netlists(path))
        for row in rows:
            figure = row["figure"].split(".", 1)[1]
            cells = []
            for corner in crossings:
                setting, value = worst(row, results[corner][figure])
                verdict = mark(row, value)
                where = f" ({setting})" if setting else ""
                cells.append(f"{value:.4g}{where} {verdict}" if value is not None else f"none{where} {verdict}")
                if verdict.endswith("missed") or value is None:
                    misses.append((row, corner, setting, value))
            table.append((row, cells))

    spreads = []
    for bench in spread:
        rows = rows_of(config["specs"], bench)
        folder = os.path.join(runs, "spread", bench)
        netlists.add(read_netlists(os.path.join(runs, "spread", f"{bench}.log")))
        for figure in sorted({row["figure"].split(".", 1)[1] for row in rows}):
            values = read_samples(folder, bench, spread_corner, figure, samples)
            for row in (row for row in rows if row["figure"] == f"{bench}.{figure}"):
                worst_value = worst(row, [("", value) for value in values])[1]
                spreads.append((row, values, worst_value))
    return config, crossings, table, misses, spreads, netlists


def read_time(path):
    try:
        with open(path) as handle:
            return int(handle.read().strip())
    except (OSError, ValueError):
        raise TableError(f"{path}: no start or end time of the run") from None


def netlist_sentence(config):
    drawn = sorted(cell for cell, layout in config["layouts"].items() if layout)
    if not drawn:
        return "The configuration gives every block as its schematic, so every figure below is schematic."
    return (f"The configuration gives {', '.join(drawn)} with a layout, so those blocks are simulated "
            "extracted and the others as schematics.")


def corner_table(corners, crossings):
    lines = ["| Crossing | Process | VDDA | Temperature | Res and cap | VCCD |",
             "|---|---|---|---|---|---|"]
    for name in crossings:
        corner = corners[name]
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:.1f} V | {corner['temp']:g} C "
                     f"| {corner.get('res', 'typical')} | {corner['params']['vccd']:g} V |")
    return lines


def write(path, config_path, runs, benches, spread, spread_corner, samples, root="."):
    config, crossings, table, misses, spreads, netlists = build(
        config_path, runs, benches, spread, spread_corner, samples, root)
    started = read_time(os.path.join(runs, "started"))
    finished = read_time(os.path.join(runs, "finished"))
    date = datetime.datetime.fromtimestamp(started, datetime.timezone.utc).strftime("%Y-%m-%d")
    minutes = (finished - started) / 60

    lines = [f"<!-- Generated by {GENERATOR} from the logs of make crossings. Do not edit. -->",
             "",
             "# Crossings",
             "",
             "The locked corners move process, supply and temperature together, but the worst case of "
             "several blocks lies where they are crossed: slow and cold at high supply, fast and hot at "
             "low supply, and the passives against the transistors. We run the shortest bench of each "
             "block once at every crossing below, outside CI, and hold its figure to the row that "
             "CI holds it to at the locked corners.",
             "",
             *corner_table(config["corners"], crossings),
             "",
             f"The table was made on {date} by `make crossings`, which ran "
             f"`signoff sim {config_path} BENCH --corner NAME` for each bench and crossing "
             f"in {minutes:.0f} minutes. {netlist_sentence(config)} "
             "signoff sim named the netlists of its runs as follows:",
             "",
             *(f"- {text}" for text in sorted(netlists)),
             "",
             "## Figures at the crossings",
             "",
             f"The benches run at every crossing are {', '.join(benches)}. The protection has no "
             "bench of its own. Its resistor is part of every bypass figure, and its diodes load "
             "PADI in every whole-port bench.",
             "",
             "Each cell holds the worst value over the bench's settings, the setting where it was "
             "found, and its mark against the row. The offset bench runs one operating point with "
             "no mismatch, so its figure is the systematic offset, held to the sigma rows' limits.",
             "",
             "| Row | Figure | Limit | " + " | ".join(crossings) + " |",
             "|---|---|---|" + "---|" * len(crossings)]
    for row, cells in table:
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Row | Crossing | Setting | Figure | Limit |", "|---|---|---|---|---|"]
        for row, corner, setting, value in misses:
            unit = f" {row['unit']}" if row.get("unit") else ""
            figure = f"{value:.4g}{unit}" if value is not None else "not measured"
            lines.append(f"| {row['name']} | {corner} | {setting or '-'} | {figure} | {limit_text(row)} |")
    else:
        lines.append("No row is missed at any crossing.")

    lines += ["", "## Mismatch spread", ""]
    if spread:
        lines += [f"The {', '.join(spread)} {'bench' if len(spread) == 1 else 'benches'} ran "
                  f"{samples} fixed-seed mismatch samples at {spread_corner} "
                  f"(VDDA {config['corners'][spread_corner]['vdd']:.1f} V). "
                  "The worst sample is the one with the least margin against the row, and its mark "
                  "says whether every sample holds.",
                  "",
                  "| Row | Figure | Mean | Sigma | Worst | Limit | Mark |",
                  "|---|---|---|---|---|---|---|"]
    else:
        lines.append("No mismatch samples were run.")
    for row, values, worst_value in spreads:
        lines.append(f"| {row['name']} | {row['figure']} | {statistics.fmean(values):.4g} "
                     f"| {statistics.stdev(values):.3g} | {worst_value:.4g} | {limit_text(row)} "
                     f"| {mark(row, worst_value)} |")

    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--benches", required=True, help="benches run at every crossing")
    parser.add_argument("--spread", default="", help="benches run with mismatch samples")
    parser.add_argument("--spread-corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--output", default="doc/crossings.md")
    arguments = parser.parse_args(argv)
    try:
        misses = write(arguments.output, arguments.config, arguments.runs, arguments.benches.split(),
                       arguments.spread.split(), arguments.spread_corner, arguments.samples)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    for row, corner, setting, value in misses:
        figure = f"{value:.4g}" if value is not None else "not measured"
        print(f"crossings: {row['name']} missed at {corner} {setting}: {figure}")
    print(f"crossings: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
