import math
import os
import subprocess
import sys

import pytest

from wrdata_record import write

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "settle.py")


def exponential_record(steps, tau, stop, dt=10e-9):
    """Tester voltage that follows each requested level with one time constant."""
    time, tester, request = [], [], []
    level, request_level, value = steps[0][1], 0.0, steps[0][1]
    index, now = 1, 0.0
    while now <= stop:
        while index < len(steps) and now >= steps[index][0]:
            level = steps[index][1]
            request_level = 1.8 - request_level
            index += 1
        time.append(now)
        tester.append(value)
        request.append(request_level)
        value += (level - value) * (1 - math.exp(-dt / tau))
        now += dt
    return {"time": time, "v(tester)": tester, "v(req_s0)": request, "v(req_s1)": [0.0] * len(time)}


def test_exponential_step_settles_at_tau_ln_ratio():
    tau = 1e-6
    columns = exponential_record([(0, 0.2), (2e-6, 0.7)], tau, 20e-6)
    steps = settle.settle_steps(columns, "v(tester)", ["v(req_s0)", "v(req_s1)"])
    assert len(steps) == 1
    start, duration, size = steps[0]
    assert start == pytest.approx(2e-6, abs=20e-9)
    assert size == pytest.approx(0.5, abs=1e-3)
    assert duration == pytest.approx(tau * math.log(0.5 / 1e-3), rel=0.01)


def test_falling_step_measured_like_rising():
    tau = 0.5e-6
    columns = exponential_record([(0, 1.4), (2e-6, 0.9)], tau, 20e-6)
    steps = settle.settle_steps(columns, "v(tester)", ["v(req_s0)"])
    assert steps[0][2] == pytest.approx(-0.5, abs=1e-3)
    assert steps[0][1] == pytest.approx(tau * math.log(500), rel=0.01)


def test_worst_is_taken_in_either_order():
    slow_then_fast = [(1e-6, 4e-6, 0.5), (13e-6, 2e-6, -0.5)]
    fast_then_slow = [(1e-6, 2e-6, 0.5), (13e-6, 4e-6, -0.5)]
    assert settle.worst_step(slow_then_fast) == 4e-6
    assert settle.worst_step(fast_then_slow) == 4e-6


def test_other_step_sizes_are_left_out():
    steps = [(1e-6, 9e-6, 0.7), (13e-6, 3e-6, 0.5)]
    assert settle.worst_step(steps) == 3e-6
    with pytest.raises(settle.MeasureError):
        settle.worst_step([(1e-6, 9e-6, 0.7)])


def test_script_prints_figure(tmp_path):
    path = tmp_path / "settle.dat"
    write(path, exponential_record([(0, 0.2), (2e-6, 0.7), (14e-6, 0.2)], 1e-6, 26e-6))
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figure = [line for line in result.stdout.splitlines() if line.startswith("settle_us = ")]
    assert float(figure[0].split("=")[1]) == pytest.approx(6.2146, rel=0.01)


@pytest.mark.parametrize("content", ["", "time v(tester)\n", "time v(tester) v(req_s0) v(req_s1)\n0 0.2 0 x\n1e-6 0.2 0 0\n"])
def test_garbled_input_fails(tmp_path, content):
    path = tmp_path / "settle.dat"
    path.write_text(content)
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_column_fails(tmp_path):
    columns = exponential_record([(0, 0.2), (2e-6, 0.7)], 1e-6, 10e-6)
    del columns["v(req_s1)"]
    path = tmp_path / "settle.dat"
    write(path, columns)
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "v(req_s1)" in result.stderr
