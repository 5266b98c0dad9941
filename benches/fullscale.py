#!/usr/bin/env python3
"""Copies of the buffer's benches at a full-scale trim code, and a configuration to run them."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import controls  # noqa: E402

BENCHES = ["stability", "settle", "noise", "supply", "kick"]

# Codes by name, sign and magnitude with TRIM[6] the sign
CODES = {"plus63": 63, "minus63": -63}

INCLUDE = re.compile(r"^\.include (\S+)$", re.MULTILINE)
HARNESS = "lib/harness.spice"
# The controller outputs that benches/lib/controls.py writes for CI's decks
CONTROLS = re.compile(r"^\.include (\.\./build/controls/\S+\.spice)$", re.MULTILINE)
REQUEST_SOURCE = re.compile(r"^[vV]\S* req_t\d ", re.MULTILINE)
CONTROL_BLOCK = re.compile(r"^\.control$", re.MULTILINE)


class FullScaleError(Exception):
    pass


def trim_bits(code):
    magnitude = abs(code)
    if magnitude > 63:
        raise FullScaleError(f"code {code} is beyond full scale")
    bits = [(magnitude >> index) & 1 for index in range(6)]
    return bits + [1 if code < 0 else 0]


def level(bit):
    return "{vccd}" if bit else "0"


def set_lines(text, prefix, node, bits):
    """Set each trim source of the deck to its bit; every one of the seven must be there."""
    for index, bit in enumerate(bits):
        pattern = re.compile(rf"^({prefix}{index} {node}{index} 0) 0$", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1> {level(bit)}", text)
        if count != 1:
            raise FullScaleError(f"{prefix}{index} is not a source of 0 V on {node}{index}")
    return text


def set_requests(text, code, bits):
    """Trim requests for controls.py: the deck's own sources set, or seven added before .control."""
    if REQUEST_SOURCE.search(text):
        return set_lines(text, "VREQT", "req_t", bits)
    sources = [f"VREQT{index} req_t{index} 0 {level(bit)}" for index, bit in enumerate(bits)]
    block = "\n".join([f"* Trim request at code {code:+d}", *sources, "", ".control"])
    text, count = CONTROL_BLOCK.subn(lambda _: block, text, count=1)
    if count != 1:
        raise FullScaleError("no .control line to put the trim request before")
    return text


def point_includes(text, source, replaced):
    """Each relative include made absolute from source, the folder of the original, or replaced."""
    def target(match):
        name = match.group(1)
        if name in replaced:
            return f".include {replaced[name]}"
        if os.path.isabs(name) or name.startswith("$"):
            return match.group(0)
        path = Path(os.path.normpath(source / name))
        if not path.is_file():
            raise FullScaleError(f"{name} is included from {source} but is not there")
        return f".include {path}"
    return INCLUDE.sub(target, text)


def rewrite_deck(text, source, code, harness, pins):
    """The deck at the code, through the harness copy, the pins file or its own trim sources."""
    bits = trim_bits(code)
    controlled = CONTROLS.search(text)
    if f".include {HARNESS}" in text:
        replaced = {HARNESS: harness}
    elif controlled:
        replaced = {controlled.group(1): pins}
        text = set_requests(text, code, bits)
    else:
        replaced = {}
        text = set_lines(text, "VTRIM", "trim", bits)
    return point_includes(text, source, replaced)


def write(root, out, code_name, vvp):
    code = CODES[code_name]
    folder = out / code_name
    folder.mkdir(parents=True, exist_ok=True)

    harness = folder / "harness.spice"
    harness_text = (root / "benches" / HARNESS).read_text()
    harness_text = set_lines(harness_text, "VREQT", "req_t", trim_bits(code))
    harness.write_text(point_includes(harness_text, root / "benches/lib", {}))

    config = tomllib.loads((root / "signoff/bectap.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    lines = [
        f"# Written by benches/fullscale.py for trim code {code:+d}, not for CI",
        'include = "signoff/bectap.limits.toml"',
        "",
        "[models]",
        'no_liberty = "the port is analog and is judged by its specification rows"',
        "",
        "[library]",
        f"cells = {list_text(config['library']['cells'])}",
        f'schematic = "{config["library"]["schematic"]}"',
        "",
        "[spice]",
        f'options = "{config["spice"]["options"]}"',
        f"include = {list_text(config['spice']['include'])}",
    ]
    for name in BENCHES:
        if name not in benches:
            raise FullScaleError(f"signoff/bectap.toml has no bench {name}")
        bench = benches[name]
        original = root / bench["deck"]
        text = original.read_text()
        deck = folder / f"{name}.sp"
        pins = folder / "controls" / f"{name}.spice"
        deck.write_text(rewrite_deck(text, original.parent, code, harness, pins))
        # The copy's pins come from its own requests, beside it, and never from build/controls.
        if CONTROLS.search(text):
            if not vvp.is_file():
                raise FullScaleError(f"no controller build {vvp}; make controls writes it")
            pins.parent.mkdir(exist_ok=True)
            try:
                controls.run(deck, pins, vvp)
            except controls.DeckError as error:
                raise FullScaleError(f"{deck.relative_to(root)}: {error}") from None
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck.relative_to(root)}"']
        if "post" in bench:
            lines.append(f'post = "{bench["post"]}"')
        if "as_printed" in bench:
            lines.append(f"as_printed = {list_text(bench['as_printed'])}")
    path = folder / "fullscale.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def list_text(items):
    return "[" + ", ".join(f'"{item}"' for item in items) + "]"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("code", choices=sorted(CODES))
    parser.add_argument("--out", type=Path, default=Path("build/fullscale"))
    parser.add_argument("--vvp", type=Path, default=Path("build/controls/controls.vvp"))
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        path = write(root, (root / arguments.out).resolve(), arguments.code, (root / arguments.vvp).resolve())
        print(path.relative_to(root))
    except (FullScaleError, OSError, KeyError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
