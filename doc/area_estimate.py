#!/usr/bin/env python3
"""Estimated area of the analog port from its schematics and the drawn core.

Every device's own area is summed through the hierarchy of spice/bectap.spice.
A MOS counts its gate and 0.29 um of diffusion on each side, a resistor or a
diode its body, and a standard cell its Liberty area. The drawn core's cell
area over its own device area gives the layout factor (guard rings, dummies,
wiring), which scales every block but the MIM capacitors and the standard
cells. Those are counted at their own area, the capacitors because nothing
else is placed under them in this estimate.
"""

import os
import re
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
DIFFUSION_UM = 0.29


def read_subcircuits(paths):
    """Subcircuits by name, each its instance lines and the defaults of its parameters."""
    circuits = {}
    defaults = {}
    for path in paths:
        name = None
        lines = []
        for raw in open(path):
            line = raw.split("*", 1)[0].strip() if raw.lstrip().startswith("*") else raw.strip()
            if not line:
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            lines.append(line)
        for line in lines:
            fields = line.split()
            if fields[0].lower() == ".subckt":
                name = fields[1]
                circuits[name] = []
                defaults[name] = dict(field.lower().split("=", 1) for field in fields[2:] if "=" in field)
            elif fields[0].lower() == ".ends":
                name = None
            elif name and fields[0][0] in "XxCcRr":
                circuits[name].append(fields)
    return circuits, defaults


def parameter(fields, key, values):
    for field in fields:
        if field.lower().startswith(key + "="):
            text = field.split("=", 1)[1]
            if text.startswith("{") and text.endswith("}"):
                text = values[text[1:-1].lower()]
            return float(text)
    raise ValueError(f"{fields[0]} has no {key}")


def cell_area(cell):
    text = open(LIBERTY).read()
    start = text.find(f'cell ("{cell}")')
    end = text.find('cell ("', start + 1)
    match = re.search(r"\barea\s*:\s*([0-9.]+)", text[start:end if end > 0 else len(text)]) if start >= 0 else None
    if not match:
        raise ValueError(f"no Liberty area for {cell}")
    return float(match.group(1))


def device_area(circuits, name, memo, values=None):
    """(device area to scale, MIM and standard-cell area) of one subcircuit, in um2."""
    circuits, defaults = circuits
    values = dict(defaults[name], **(values or {}))
    key = (name, tuple(sorted(values.items())))
    if key in memo:
        return memo[key]
    scaled = mim = 0.0
    for fields in circuits[name]:
        model = next(f for f in reversed(fields) if "=" not in f)
        if model in circuits:
            overrides = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            inner, inner_mim = device_area((circuits, defaults), model, memo, overrides)
            scaled += inner
            mim += inner_mim
        elif "fet_g5v0d10v5" in model:
            scaled += parameter(fields, "w", values) * (parameter(fields, "l", values) + 2 * DIFFUSION_UM)
        elif "cap_mim" in model:
            mim += parameter(fields, "w", values) * parameter(fields, "l", values)
        elif "res_high_po" in model:
            scaled += parameter(fields, "w", values) * parameter(fields, "l", values)
        elif "diode_p" in model and "parasitic" not in model:
            scaled += parameter(fields, "area", values)
        elif model.startswith("sky130_fd_sc_hd__"):
            mim += cell_area(model)
        elif "parasitic" in model or fields[0][0] in "Cc":
            continue
        else:
            raise ValueError(f"{name}: no area rule for {model}")
    memo[key] = (scaled, mim)
    return memo[key]


def main(arguments):
    if len(arguments) != 1:
        print("usage: area_estimate.py DRAWN_CORE_AREA_UM2", file=sys.stderr)
        return 1
    drawn = float(arguments[0])
    spice = os.path.join(ROOT, "spice")
    blocks = ["bectap_lshift", "bectap_mux", "bectap_buffer_core", "bectap_buffer", "bectap_trim",
              "bectap_bias", "bectap_protect", "bectap"]
    circuits = read_subcircuits([os.path.join(spice, f"{block}.spice") for block in blocks])
    memo = {}
    core, _ = device_area(circuits, "bectap_buffer_core", memo)
    factor = drawn / core
    print(f"drawn core: {drawn:.0f} um2 over {core:.0f} um2 of devices, factor {factor:.2f}")
    total = 0.0
    placed = [next(f for f in reversed(fields) if "=" not in f) for fields in circuits[0]["bectap"]]
    for block in ["bectap_lshift", "bectap_mux", "bectap_buffer", "bectap_bias", "bectap_protect"]:
        scaled, mim = device_area(circuits, block, memo)
        count = placed.count(block)
        scaled, mim = count * scaled, count * mim
        if block == "bectap_buffer":
            trim, _ = device_area(circuits, "bectap_trim", memo)
            print(f"bectap_trim, within the buffer: devices {trim:.0f} um2, estimate {factor * trim:.0f} um2")
            scaled -= core
            estimate = drawn + factor * scaled + mim
        else:
            estimate = factor * scaled + mim
        total += estimate
        print(f"{block} x{count}: devices {scaled:.0f} um2, MIM and cells {mim:.0f} um2, estimate {estimate:.0f} um2")
    _, mim = device_area(circuits, "bectap", memo)
    inputs = mim - sum(placed.count(b) * device_area(circuits, b, memo)[1] for b in
                       ["bectap_lshift", "bectap_mux", "bectap_buffer", "bectap_bias", "bectap_protect"])
    total += inputs
    print(f"control input buffers: {inputs:.0f} um2")
    print(f"port_area_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
