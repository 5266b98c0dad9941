#!/usr/bin/env python3
"""Run time of every bench and fault of a sign-off run, from its run folders' file times.

Each run leaves NAME.log.cmd when it starts and NAME.log when it ends, and every
run is one thread, so the time between the two is its CPU time to within the
machine's load.
"""

import argparse
import os
import sys
from collections import defaultdict


def runs(folder):
    """(path parts below folder, seconds) of every finished run under folder."""
    for directory, _, files in os.walk(folder):
        for name in files:
            if not name.endswith(".log.cmd"):
                continue
            log = os.path.join(directory, name[:-len(".cmd")])
            command = os.path.join(directory, name)
            if not os.path.exists(log):
                raise SystemExit(f"bench_times: {command} has no {os.path.basename(log)}, the run did not end")
            seconds = os.path.getmtime(log) - os.path.getmtime(command)
            yield os.path.relpath(directory, folder).split(os.sep), name, seconds


def by_bench(run_folder):
    """Seconds summed by bench over the rows' runs, and by fault over its own runs."""
    totals = defaultdict(float)
    counts = defaultdict(int)
    spec = os.path.join(run_folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"bench_times: no {spec}")
    for parts, _, seconds in runs(spec):
        totals[parts[0]] += seconds
        counts[parts[0]] += 1
    faults = os.path.join(run_folder, "faults")
    if os.path.isdir(faults):
        for fault in sorted(os.listdir(faults)):
            # The fault's own run.log spans its whole nested run, so only the
            # nested benches and the build are counted.
            for parts, name, seconds in runs(os.path.join(faults, fault)):
                if (parts[:2] == ["run", "spec"]) or (parts == ["."] and name == "build.log.cmd"):
                    totals[f"fault {fault}"] += seconds
                    counts[f"fault {fault}"] += 1
    return totals, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folders", nargs="+", help="build/signoff/NAME of a whole run")
    arguments = parser.parse_args()
    grand = 0.0
    print("| Bench or fault | Runs | Seconds |")
    print("|---|---|---|")
    for folder in arguments.run_folders:
        totals, counts = by_bench(folder)
        label = os.path.basename(os.path.normpath(folder))
        for bench in sorted(totals, key=totals.get, reverse=True):
            print(f"| {label}: {bench} | {counts[bench]} | {totals[bench]:.0f} |")
            grand += totals[bench]
    print(f"| all | | {grand:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
