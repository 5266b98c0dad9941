#!/usr/bin/env python3
"""Control pins of the port for a deck's requests, timed by the controller in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

# The trim and bus B requests may be left out of a deck, and are then held at 0.
REQUESTS = {
    "req_en": "en", "req_byp": "byp", "req_s0": "s0", "req_s1": "s1",
    "req_t0": "t0", "req_t1": "t1", "req_t2": "t2", "req_t3": "t3",
    "req_t4": "t4", "req_t5": "t5", "req_t6": "t6",
    "req_sb0": "sb0", "req_sb1": "sb1", "req_busb": "busb",
}
OUTPUTS = ["sel0", "sel1", "sel2", "sel3", "bypass", "buf_en", "ready",
           "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6",
           "selb0", "selb1", "selb2", "selb3", "pathb"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# The harness's bridges give the controller's outputs 0.5 ns edges.
EDGE_NS = 0.5


class DeckError(Exception):
    pass


def seconds(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise DeckError(f"cannot read the time {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def level(text):
    """Logic level of a request source's value: 0 or {vccd}."""
    text = text.strip().lower()
    if text == "{vccd}":
        return 1
    try:
        value = float(text)
    except ValueError:
        raise DeckError(f"cannot read the request level {text!r}") from None
    if value != 0.0:
        raise DeckError(f"a request is 0 or {{vccd}}, not {text!r}")
    return 0


def joined_lines(deck):
    """The deck's lines with every '+' continuation joined to its card."""
    lines = []
    for raw in deck.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def request_edges(name, value):
    """(seconds, level) at each crossing of half VCCD, for a DC or PWL source value."""
    value = value.strip()
    match = re.fullmatch(r"pwl\s*\((.*)\)", value, re.IGNORECASE)
    if not match:
        return [(0.0, level(value))]
    fields = match.group(1).split()
    if len(fields) < 2 or len(fields) % 2:
        raise DeckError(f"{name}: a PWL needs time and value pairs")
    points = [(seconds(fields[index]), level(fields[index + 1])) for index in range(0, len(fields), 2)]
    if points[0][0] != 0.0:
        raise DeckError(f"{name}: the PWL must start at 0")
    edges = [(0.0, points[0][1])]
    for (t_before, v_before), (t_after, v_after) in zip(points, points[1:]):
        if t_after <= t_before:
            raise DeckError(f"{name}: PWL times must rise")
        if v_after != v_before:
            edges.append((0.5 * (t_before + t_after), v_after))
    return edges


def read_deck(text):
    """t_boot, the end of the transient and the request edges of a deck."""
    boot = stop = None
    requests = {}
    for line in joined_lines(text):
        card = line.strip()
        lower = card.lower()
        match = re.match(r"\.param\s+t_boot\s*=\s*(\S+)", lower)
        if match:
            boot = seconds(match.group(1))
            continue
        match = re.match(r"tran\s+(\S+)\s+(\S+)", lower)
        if match:
            stop = seconds(match.group(2))
            continue
        fields = card.split(None, 3)
        if len(fields) == 4 and fields[0][0] in "vV" and fields[2] == "0" and fields[1].lower() in REQUESTS:
            requests[REQUESTS[fields[1].lower()]] = request_edges(fields[1], fields[3])
    if boot is None:
        raise DeckError("no .param t_boot")
    if stop is None:
        raise DeckError("no tran")
    missing = [pin for pin in ("en", "byp", "s0", "s1") if pin not in requests]
    if missing:
        raise DeckError(f"no request source for {', '.join(missing)}")
    return boot, stop, requests


def request_lines(requests):
    events = []
    for pin, edges in requests.items():
        for when, value in edges:
            events.append((when * 1e9, pin, value))
    events.sort(key=lambda event: event[0])
    return [f"{when:.3f} {pin} {value}" for when, pin, value in events]


def read_events(text, stop_ns):
    """Output edges as {name: [(ns, level)]}; the run must have reached its end."""
    edges = {name: [] for name in OUTPUTS}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 3:
            raise DeckError(f"events line {number} unreadable: {line!r}")
        when, name, value = float(fields[0]), fields[1], int(fields[2])
        if name == "end":
            finished = when >= stop_ns
            continue
        if name in edges:
            edges[name].append((when, value))
        elif name != "unlocked":
            raise DeckError(f"events line {number} names no output: {line!r}")
    if not finished:
        raise DeckError("the controller run ended before the transient's end")
    for name, changes in edges.items():
        if not changes or changes[0][0] != 0.0:
            raise DeckError(f"{name} has no level at time 0")
    return edges


def pwl_source(name, changes):
    """One output as a 0 to 1 PWL source with EDGE_NS edges, and its stage on VCCD.

    The stage multiplies the level by the deck's own VCCD node, as the harness's
    output stages do, so an output collapses with VCCD.
    """
    level_now = changes[0][1]
    points = [f"0 {level_now}"]
    for when, value in changes[1:]:
        if value == level_now:
            continue
        points.append(f"{when:.3f}n {level_now}")
        points.append(f"{when + EDGE_NS:.3f}n {value}")
        level_now = value
    lines = []
    for start in range(0, len(points), 6):
        lead = f"V{name.upper()} u_{name} 0 PWL(" if start == 0 else "+ "
        lines.append(lead + " ".join(points[start:start + 6]))
    lines[-1] += ")"
    lines.append(f"B{name.upper()} {name} 0 V = v(u_{name}) * v(vccd)")
    return lines


def write_controls(deck_path, edges, out):
    lines = [
        f"* Control pins for {os.path.basename(deck_path)}, written by benches/lib/controls.py",
        "* from the deck's requests and rtl/bectap_ctrl.sv in Icarus. Do not edit.",
    ]
    for name in OUTPUTS:
        lines.extend(pwl_source(name, edges[name]))
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck_path, out, vvp):
    with open(deck_path) as handle:
        boot, stop, requests = read_deck(handle.read())
    with tempfile.TemporaryDirectory() as folder:
        requests_path = os.path.join(folder, "requests.txt")
        events_path = os.path.join(folder, "events.txt")
        with open(requests_path, "w") as handle:
            handle.write("\n".join(request_lines(requests)) + "\n")
        result = subprocess.run(
            ["vvp", "-n", vvp, f"+t_boot_ns={boot * 1e9:.3f}", f"+stop_ns={stop * 1e9:.3f}",
             f"+requests={requests_path}", f"+events={events_path}"],
            capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            raise DeckError(f"the controller run failed:\n{output}")
        if not os.path.exists(events_path):
            raise DeckError("the controller run wrote no events")
        with open(events_path) as handle:
            edges = read_events(handle.read(), stop * 1e9)
    write_controls(deck_path, edges, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("out")
    parser.add_argument("--vvp", required=True)
    arguments = parser.parse_args()
    try:
        run(arguments.deck, arguments.out, arguments.vvp)
    except (DeckError, OSError) as error:
        print(f"controls: {arguments.deck}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
