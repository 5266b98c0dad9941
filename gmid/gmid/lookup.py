"""Read the gm/ID tables and interpolate them."""

import math
import os
from pathlib import Path

import numpy as np

COLUMNS = ("l_um", "vds_v", "gm_id", "id_w", "vgs", "gm_gds", "ft")
QUANTITIES = COLUMNS[3:]
DEVICES = ("nfet", "pfet")

# ID/W and fT span decades in weak inversion, so they are interpolated on a log scale
LOGARITHMIC = ("id_w", "ft")

ROOT = Path(__file__).resolve().parents[2]


class TableError(Exception):
    """A gm/ID table that is missing, empty or garbled."""


def table_name(device, corner, temp):
    return f"{device}_{corner}_{int(temp)}C.csv"


def table_folder():
    return Path(os.environ.get("GMID_TABLES", ROOT / "build" / "gmid" / "tables"))


class Table:
    """One device at one corner and temperature: curves keyed by (length, drain voltage)."""

    def __init__(self, path, meta, curves):
        self.path, self.meta, self.curves = path, meta, curves

    def lengths(self, vds):
        return sorted(length for length, volts in self.curves if volts == vds)

    def curve(self, length, vds):
        try:
            return self.curves[(length, vds)]
        except KeyError:
            raise TableError(f"{self.path} has no curve at L = {length:g} um, VDS = {vds:g} V") from None


def _number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{path}, line {line}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}, line {line}: {text} is not finite")
    return value


def load_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"gm/ID table {path} does not exist (make tables builds it)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"gm/ID table {path} can't be read: {error}") from None
    if not text.strip():
        raise TableError(f"gm/ID table {path} is empty")

    meta, rows, header = {}, {}, None
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            key, equals, value = line[1:].partition("=")
            if equals:
                meta[key.strip()] = value.strip()
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != COLUMNS:
                raise TableError(f"{path}, line {number}: expected the columns {','.join(COLUMNS)}, found '{line[:80]}'")
            header = number
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        values = [_number(field, path, number) for field in fields]
        if min(values[2], values[3], values[5], values[6]) <= 0:
            raise TableError(f"{path}, line {number}: gm/ID, ID/W, gm/gds and fT must be positive")
        rows.setdefault((values[0], values[1]), []).append(values[2:])

    if header is None:
        raise TableError(f"gm/ID table {path} has no column line")
    if not rows:
        raise TableError(f"gm/ID table {path} is empty (no rows under its column line)")
    for key in ("device", "corner", "temp"):
        if key not in meta:
            raise TableError(f"gm/ID table {path} lacks its '# {key} = ...' line")

    curves = {}
    for (length, vds), values in rows.items():
        array = np.array(values)
        gm_id = array[:, 0]
        if len(gm_id) < 2 or np.any(np.diff(gm_id) <= 0):
            raise TableError(f"{path}: gm/ID does not rise steadily at L = {length:g} um, VDS = {vds:g} V")
        curves[(length, vds)] = {name: array[:, index] for index, name in enumerate(COLUMNS[2:])}
    return Table(path, meta, curves)


_cache = {}


def _table(device, corner, temp, folder):
    path = Path(folder) / table_name(device, corner, temp)
    try:
        stamp = path.stat()
        key = (str(path), stamp.st_mtime_ns, stamp.st_size)
    except OSError:
        key = None
    if key is None or key not in _cache:
        table = load_table(path)
        expected = {"device": device, "corner": corner, "temp": f"{int(temp)}"}
        for name, value in expected.items():
            if table.meta[name] != value:
                raise TableError(f"{path} says {name} = {table.meta[name]}, expected {value}")
        if key is None:
            return table
        _cache[key] = table
    return _cache[key]


def _along(curve, quantity, gm_id):
    x, y = curve["gm_id"], curve[quantity]
    low, high = x[0], x[-1]
    wanted = np.asarray(gm_id, dtype=float)
    if np.any(wanted < low) or np.any(wanted > high):
        raise ValueError(f"gm/ID = {gm_id} lies outside the curve's {low:.3g} to {high:.3g} per volt")
    if quantity in LOGARITHMIC:
        return np.exp(np.interp(wanted, x, np.log(y)))
    return np.interp(wanted, x, y)


def lookup(device, quantity, gm_id, l, corner="tt", temp=27, vds=0.5, tables=None):
    """A quantity of the device at a gm/ID and a length L in um, from the swept tables.

    quantity is one of id_w (A/um), vgs (V), gm_gds and ft (Hz). A length between
    two swept ones is interpolated on a log scale of L.
    """
    if device not in DEVICES:
        raise ValueError(f"device '{device}' is not one of {', '.join(DEVICES)}")
    if quantity not in QUANTITIES:
        raise ValueError(f"quantity '{quantity}' is not one of {', '.join(QUANTITIES)}")
    table = _table(device, corner, temp, tables or table_folder())
    lengths = table.lengths(vds)
    if not lengths:
        raise TableError(f"{table.path} has no curve at VDS = {vds:g} V")
    if l in lengths:
        result = _along(table.curve(l, vds), quantity, gm_id)
    elif lengths[0] < l < lengths[-1]:
        upper = next(index for index, length in enumerate(lengths) if length > l)
        short, long = lengths[upper - 1], lengths[upper]
        weight = math.log(l / short) / math.log(long / short)
        ends = [_along(table.curve(length, vds), quantity, gm_id) for length in (short, long)]
        if quantity in LOGARITHMIC:
            result = np.exp((1 - weight) * np.log(ends[0]) + weight * np.log(ends[1]))
        else:
            result = (1 - weight) * ends[0] + weight * ends[1]
    else:
        raise ValueError(f"L = {l:g} um lies outside the swept {lengths[0]:g} to {lengths[-1]:g} um")
    return float(result) if np.ndim(result) == 0 else result
