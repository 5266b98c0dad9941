import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import bench_times  # noqa: E402


def run_folder(path, name, start, seconds, log="run.log"):
    os.makedirs(path, exist_ok=True)
    command = os.path.join(path, log + ".cmd")
    finished = os.path.join(path, log)
    for file, when in ((command, start), (finished, start + seconds)):
        with open(file, "w") as handle:
            handle.write(name)
        os.utime(file, (when, when))


def test_runs_sum_by_bench_and_fault(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec / "kick" / "tt", "kick", 1000, 50)
    run_folder(spec / "kick" / "ff_hot", "kick", 1000, 70)
    run_folder(spec / "model" / "tt", "model", 2000, 30, log="command.log")
    fault = tmp_path / "faults" / "shunt"
    run_folder(fault, "whole fault", 3000, 500)
    run_folder(fault / "run" / "spec" / "kick" / "tt", "kick", 3100, 40)
    totals, counts = bench_times.by_bench(str(tmp_path))
    assert totals["kick"] == pytest.approx(120)
    assert counts["kick"] == 2
    assert totals["model"] == pytest.approx(30)
    assert totals["fault shunt"] == pytest.approx(40)


def test_unfinished_run_fails(tmp_path):
    run_folder(tmp_path / "spec" / "kick" / "tt", "kick", 1000, 50)
    os.remove(tmp_path / "spec" / "kick" / "tt" / "run.log")
    with pytest.raises(SystemExit):
        bench_times.by_bench(str(tmp_path))


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.by_bench(str(tmp_path))
