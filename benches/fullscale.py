#!/usr/bin/env python3
"""Copies of the buffer's benches at a full-scale trim code, and a configuration to run them."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

BENCHES = ["stability", "settle", "noise", "supply", "kick"]

# Codes by name, sign and magnitude with TRIM[6] the sign
CODES = {"plus63": 63, "minus63": -63}


class FullScaleError(Exception):
    pass


def trim_bits(code):
    magnitude = abs(code)
    if magnitude > 63:
        raise FullScaleError(f"code {code} is beyond full scale")
    bits = [(magnitude >> index) & 1 for index in range(6)]
    return bits + [1 if code < 0 else 0]


def set_lines(text, prefix, node, bits):
    """Set each trim source of the deck to its bit; every one of the seven must be there."""
    for index, bit in enumerate(bits):
        pattern = re.compile(rf"^({prefix}{index} {node}{index} 0) 0$", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1> {{vccd}}" if bit else r"\g<1> 0", text)
        if count != 1:
            raise FullScaleError(f"{prefix}{index} is not a source of 0 V on {node}{index}")
    return text


def rewrite_deck(text, root, bits, harness):
    text = text.replace(".include ../spice/", f".include {root}/spice/")
    if ".include lib/harness.spice" in text:
        text = text.replace(".include lib/harness.spice", f".include {harness}")
    else:
        text = set_lines(text, "VTRIM", "trim", bits)
    return text


def write(root, out, code_name):
    code = CODES[code_name]
    bits = trim_bits(code)
    folder = out / code_name
    folder.mkdir(parents=True, exist_ok=True)

    harness = folder / "harness.spice"
    harness_text = (root / "benches/lib/harness.spice").read_text()
    harness.write_text(set_lines(harness_text, "VREQT", "req_t", bits))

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
        deck = folder / f"{name}.sp"
        deck.write_text(rewrite_deck((root / bench["deck"]).read_text(), root, bits, harness))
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
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        print(write(root, (root / arguments.out).resolve(), arguments.code).relative_to(root))
    except (FullScaleError, OSError, KeyError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
