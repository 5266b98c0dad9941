#!/usr/bin/env python3
"""Read-path noise with the channel noise of every closed switch taken as 4kT gds."""

import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

SETUP = "noise_setup.txt"
TOTALS = "noise_totals.raw"
CHANNEL = ".id"
PROBE = "_thermal"
PROBE_FLICKER = "_1overf"

# A negative term of a device that the deck does not list may stand only while
# it is too small to matter, since the kit's model is wrong there.
NEGATIVE_SHARE = 1e-3


class NoiseError(Exception):
    pass


def _numbers(words, count, path, number):
    if len(words) != count:
        raise NoiseError(f"{path}, line {number}: expected {count} values after '{words[0] if words else ''}'")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise NoiseError(f"{path}, line {number}: '{' '.join(words)}' holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"{path}, line {number}: '{' '.join(words)}' holds a value that is not finite")
    return values


def read_setup(path):
    """What the deck wrote: temperature, source resistor, band and the closed switches."""
    try:
        lines = Path(path).read_text().split("\n")
    except FileNotFoundError:
        raise NoiseError(f"{path} is missing: the noise deck did not run to its end") from None
    setup = {"switches": []}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == "fail":
            raise NoiseError(f"the noise deck found its operating point wrong: {' '.join(words[1:])}")
        if key in ("temp_c", "source", "band") and key in setup:
            raise NoiseError(f"{path}, line {number}: a second '{key}' line")
        if key == "temp_c":
            setup[key] = _numbers(words, 2, path, number)[0]
        elif key == "source":
            setup[key] = (words[1].lower() if len(words) > 1 else "", _numbers(words[1:], 2, path, number)[0])
        elif key == "band":
            setup[key] = tuple(_numbers(words, 3, path, number))
        elif key == "switch":
            device, probe = (words[1].lower(), words[2].lower()) if len(words) > 2 else ("", "")
            probe_ohms, gds = _numbers(words[2:], 3, path, number)
            if probe_ohms <= 0 or gds <= 0:
                raise NoiseError(f"{path}, line {number}: the probe resistance and gds of {device} must be positive")
            if device in (switch["device"] for switch in setup["switches"]):
                raise NoiseError(f"{path}, line {number}: {device} is listed twice")
            setup["switches"].append({"device": device, "probe": probe, "probe_ohms": probe_ohms, "gds": gds})
        else:
            raise NoiseError(f"{path}, line {number}: unknown line '{line.strip()[:60]}'")
    for key in ("temp_c", "source", "band"):
        if key not in setup:
            raise NoiseError(f"{path} has no '{key}' line")
    if not setup["switches"]:
        raise NoiseError(f"{path} lists no closed switch")
    low, high = setup["band"]
    if not 0 < low < high:
        raise NoiseError(f"{path}: the band {low:g} to {high:g} Hz is not a band")
    return setup


def read_totals(path):
    """{vector: value} of ngspice's integrated noise plot, written as an ASCII raw file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path} is missing: the noise deck did not run to its end") from None
    except UnicodeDecodeError:
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    head, values_mark, values = text.partition("\nValues:")
    head, variables_mark, variables = head.partition("\nVariables:")
    if not (values_mark and variables_mark):
        raise NoiseError(f"{path} is not an ASCII raw file (no Variables or Values section)")
    if "V^2" not in head:
        raise NoiseError(f"{path} is not in V^2: the deck must set sqrnoise, or negative terms turn into nan")
    try:
        names = [line.split()[1].lower() for line in variables.split("\n") if line.strip()]
        numbers = [float(word) for word in values.split()[1:]]
    except (IndexError, ValueError):
        raise NoiseError(f"{path} is garbled") from None
    if len(numbers) != len(names) or values.split()[0] != "0":
        raise NoiseError(f"{path} holds {len(numbers)} values for {len(names)} vectors, or more than one point")
    totals = dict(zip(names, numbers))
    if "onoise_total" not in totals:
        raise NoiseError(f"{path} has no onoise_total: it is not the integrated noise of an output")
    bad = [name for name, value in totals.items() if name.startswith("onoise") and not math.isfinite(value)]
    if bad:
        raise NoiseError(f"{path}: {bad[0]} is {totals[bad[0]]}")
    return totals


def generators(totals):
    """The output-noise terms of single generators, without the per-device sums."""
    names = [name for name in totals if name.startswith("onoise_total") and name != "onoise_total"]
    parents = {name[:index] for name in names for index, letter in enumerate(name) if letter in "._"}
    terms = {name: totals[name] for name in names if name not in parents}
    spread = sum(abs(value) for value in terms.values())
    if abs(sum(terms.values()) - totals["onoise_total"]) > 1e-6 * spread:
        raise NoiseError(f"the generators add up to {sum(terms.values()):.6e} V^2, "
                         f"not to ngspice's total of {totals['onoise_total']:.6e} V^2")
    return terms


def source_floor(temp_c, ohms, band):
    """The source resistor's own 4kTR over the band, in V^2."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * ohms * (band[1] - band[0])


def channel_noise(probe_power, probe_ohms, gds):
    """4kT gds |Z|^2 over the band, in V^2.

    The probe resistor across the switch makes 4kT/R of current noise through
    the same transfer Z, so its output power scaled by R gds is the channel's.
    """
    return probe_power * probe_ohms * gds


def corrected(totals, setup):
    """(output noise in V^2, lines that say what was replaced)."""
    terms = generators(totals)
    notes = [f"noise: ngspice's own total {totals['onoise_total']:.4e} V^2 before the replacement"]
    for switch in setup["switches"]:
        channel = f"onoise_total.{switch['device']}{CHANNEL}"
        probe = f"onoise_total_{switch['probe']}{PROBE}"
        for name, what in ((channel, "switch"), (probe, "probe resistor")):
            if name not in terms:
                raise NoiseError(f"the {what} of {switch['device']} has no noise term {name}")
        replaced = terms.pop(channel)
        probe_power = terms.pop(probe)
        terms.pop(f"onoise_total_{switch['probe']}{PROBE_FLICKER}", None)
        added = channel_noise(probe_power, switch["probe_ohms"], switch["gds"])
        terms[channel] = added
        notes.append(f"noise: {switch['device']} channel term {replaced:.4e} V^2 taken as 4kT gds, {added:.4e} V^2")
    power = sum(terms.values())
    if not (math.isfinite(power) and power > 0):
        raise NoiseError(f"the output noise comes to {power} V^2")
    negative = {name: value for name, value in terms.items() if value < -NEGATIVE_SHARE * power}
    if negative:
        name = min(negative, key=negative.get)
        raise NoiseError(f"{name} is negative ({negative[name]:.3e} V^2, {-negative[name] / power:.1%} of the result): "
                         "list that device as a closed switch in the deck")
    return power, notes


def evaluate(folder):
    folder = Path(folder)
    setup = read_setup(folder / SETUP)
    totals = read_totals(folder / TOTALS)
    floor = source_floor(setup["temp_c"], setup["source"][1], setup["band"])
    power, notes = corrected(totals, setup)
    if power < floor:
        raise NoiseError(f"the output noise of {math.sqrt(power) * 1e6:.3f} uVrms lies below the source's own "
                         f"{math.sqrt(floor) * 1e6:.3f} uVrms")
    return math.sqrt(power) * 1e6, math.sqrt(floor) * 1e6, notes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_thermal: give the run folder as an argument or in SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        noise, floor, notes = evaluate(folder)
    except NoiseError as error:
        print(f"noise_thermal: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes))
    print(f"vn_floor_uvrms = {floor:.4f}")
    print(f"vn_uvrms = {noise:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
