"""Reader of the ngspice wrdata records that the benches' scripts measure."""

import bisect
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        for name, value in zip(names, values):
            if math.isnan(value):
                raise MeasureError(f"{path}:{number}: nan in {name}")
            columns[name].append(value)
    return columns


def value_at(time, signal, when):
    """Linear interpolation of the signal at a time inside the record."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the record")
    index = max(bisect.bisect_left(time, when), 1)
    span = time[index] - time[index - 1]
    share = 0.0 if span == 0 else (when - time[index - 1]) / span
    return signal[index - 1] + share * (signal[index] - signal[index - 1])


def run(main, name):
    """Entry point of a post script: the files named, or NAME.dat in SIGNOFF_DIR."""
    if len(sys.argv) > 1:
        paths = sys.argv[1:]
    elif "SIGNOFF_DIR" in os.environ:
        paths = [os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.dat")]
    else:
        paths = []
    try:
        main(paths)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
