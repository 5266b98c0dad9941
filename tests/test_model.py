import math
import os
import shutil
import subprocess
import sys

import pytest

from wrdata_record import write

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_compare  # noqa: E402
import model_params  # noqa: E402
from wrdata import MeasureError, read_wrdata  # noqa: E402

COMPARE = os.path.join(ROOT, "benches", "model_compare.py")
PARAMS = os.path.join(ROOT, "benches", "model_params.py")


def first_order(start, delay, tau, low, high, stop, dt=2e-9):
    time, value = [], []
    now = 0.0
    while now <= stop:
        time.append(now)
        if now < start + delay:
            value.append(low)
        else:
            value.append(high + (low - high) * math.exp(-(now - start - delay) / tau))
        now += dt
    return time, value


# First-order edges

def test_rising_edge_gives_its_delay_and_time_constant():
    time, value = first_order(1e-6, 50e-9, 400e-9, 0.0, 3.3, 6e-6)
    delay, tau = model_params.lag_edge(time, value, 1e-6, 0.0, 3.3, rising=True)
    assert tau == pytest.approx(400e-9, rel=0.02)
    assert delay == pytest.approx(50e-9, abs=5e-9)


def test_falling_edge_gives_its_delay_and_time_constant():
    time, value = first_order(1e-6, 600e-9, 200e-9, 3.3, 0.0, 6e-6)
    delay, tau = model_params.lag_edge(time, value, 1e-6, 0.0, 3.3, rising=False)
    assert tau == pytest.approx(200e-9, rel=0.02)
    assert delay == pytest.approx(600e-9, abs=5e-9)


def test_edge_taken_in_the_wrong_sense_fails():
    time, value = first_order(1e-6, 50e-9, 400e-9, 3.3, 0.0, 6e-6)
    with pytest.raises(MeasureError):
        model_params.lag_edge(time, value, 1e-6, 0.0, 3.3, rising=True)


# Slew

def ramps(fall, rise, dt=2e-9):
    """0.7 V, down to 0.2 V at `fall` V/s from 2 us, back up at `rise` V/s from 8 us."""
    time, value = [], []
    now = 0.0
    while now <= 12e-6:
        if now < 2e-6:
            v = 0.7
        elif now < 8e-6:
            v = max(0.2, 0.7 - fall * (now - 2e-6))
        else:
            v = min(0.7, 0.2 + rise * (now - 8e-6))
        time.append(now)
        value.append(v)
        now += dt
    return time, value


def test_steepest_slope_of_each_edge():
    time, value = ramps(0.8e6, 0.5e6)
    assert model_params.steepest(time, value, 2e-6, 5e-6, rising=False) == pytest.approx(0.8e6, rel=0.01)
    assert model_params.steepest(time, value, 8e-6, 11e-6, rising=True) == pytest.approx(0.5e6, rel=0.01)


def test_slope_of_the_wrong_sign_fails():
    time, value = ramps(0.8e6, 0.5e6)
    with pytest.raises(MeasureError):
        model_params.steepest(time, value, 2e-6, 5e-6, rising=True)


# Loop

def test_loop_fit_recovers_both_poles():
    duration = 2e-6
    samples = model_params.loop_step(0.8e6, 2.6e6, duration, step=0.5e-9)[::80]
    error, unity, pole2 = model_params.fit_loop(samples, duration)
    assert unity == pytest.approx(0.8e6, rel=0.05)
    assert pole2 == pytest.approx(2.6e6, rel=0.1)
    assert error < 0.01


def test_loop_with_half_the_bandwidth_is_told_apart():
    duration = 2e-6
    slow = model_params.loop_step(0.4e6, 2.6e6, duration, step=0.5e-9)[::80]
    _, unity, _ = model_params.fit_loop(slow, duration)
    assert unity == pytest.approx(0.4e6, rel=0.05)


# Switch law

def test_switch_law_fit_recovers_its_parameters():
    vdda = 3.3
    gate = [0.05 * k for k in range(4, 66)]
    source = [g - (0.75 + 0.2 * s) for g, s in ((g, (g - 0.75) / 1.2) for g in gate)]
    vt0, body = model_params.fit_threshold(gate, source)
    assert vt0 == pytest.approx(0.75, abs=0.01)
    assert body == pytest.approx(0.2, abs=0.01)

    volts = [0.05 + 0.063 * k for k in range(51)]
    ohms = [1.0 / model_params.switch_law(v, 1e-3, vt0, body, 2.5e-3, 0.8, vdda) for v in volts]
    error, gn, gp, vtp = model_params.fit_switch(volts, ohms, vdda, vt0, body)
    assert gn == pytest.approx(1e-3, rel=0.02)
    assert gp == pytest.approx(2.5e-3, rel=0.02)
    assert vtp == pytest.approx(0.8, abs=0.02)
    assert error < 0.02


# Wake

def wake_record(snap, slew, final=0.2, forced=3.0, enable=1e-6, tau=30e-9, stop=4e-6, dt=2e-9):
    """Pad forced until the enable, then a fast drop onto a slew line from snap to final."""
    time, value = [], []
    now = 0.0
    while now <= stop:
        if now < enable:
            v = forced
        else:
            since = now - enable
            v = max(final, snap - slew * since) + (forced - snap) * math.exp(-since / tau)
        time.append(now)
        value.append(v)
        now += dt
    return time, value


@pytest.mark.parametrize("snap, slew", [(0.8, 0.6e6), (1.1, 0.3e6)])
def test_wake_snap_is_the_slew_line_at_the_enable(snap, slew):
    time, value = wake_record(snap, slew)
    assert model_params.wake_snap(time, value, 1e-6, 0.2) == pytest.approx(snap, abs=2e-3)


def test_wake_that_never_comes_down_fails():
    time, value = wake_record(0.8, 0.6e6, final=0.9)
    with pytest.raises(MeasureError):
        model_params.wake_snap(time, value, 1e-6, 0.2)


def floating_stage(share, forced=3.0, before=0.7, on=1.03, dt=10e-9):
    """PADI forced from a read at `before` to `forced` at 1 us, STAGE1 following by `share`."""
    time = [k * dt for k in range(401)]
    padi = [before if t < 1e-6 else forced for t in time]
    stage = [on + share * (p - before) for p in padi]
    return time, padi, stage


@pytest.mark.parametrize("share", [0.9, 0.6])
def test_float_share_is_stage1_over_the_pad(share):
    time, padi, stage = floating_stage(share)
    assert model_params.float_share(time, padi, stage, 0.5e-6, 3.5e-6) == pytest.approx(share, rel=1e-6)


def test_stage1_that_moves_against_the_pad_fails():
    time, padi, stage = floating_stage(-0.9)
    with pytest.raises(MeasureError, match="followed"):
        model_params.float_share(time, padi, stage, 0.5e-6, 3.5e-6)


def test_pad_that_was_not_forced_fails():
    time, padi, stage = floating_stage(0.9, forced=0.8)
    with pytest.raises(MeasureError, match="moved PADI"):
        model_params.float_share(time, padi, stage, 0.5e-6, 3.5e-6)


def rest_record(levels, vdda=3.3):
    count = len(levels)
    return {"v-sweep": list(range(count)), "v(point)": list(range(count)),
            "v(padi)": [vdda * k / (count - 1) for k in range(count)], "v(xbuf.stage1)": list(levels)}


def test_rest_table_keeps_each_point_in_order():
    levels = [1.15 + 0.25 * k for k in range(4)] + [1.9] * 8
    found, _ = model_params.rest_parameters(rest_record(levels), 3.3)
    assert [found[f"buffer_rest_{k}"] for k in range(12)] == pytest.approx(levels)


def test_rest_sweep_with_a_point_missing_fails():
    with pytest.raises(MeasureError, match="points"):
        model_params.rest_parameters(rest_record([1.2] * 11), 3.3)


def test_rest_sweep_at_another_supply_fails():
    with pytest.raises(MeasureError, match="expected"):
        model_params.rest_parameters(rest_record([1.2] * 12, vdda=3.0), 3.3)


def test_rest_sweep_without_stage1_fails():
    columns = rest_record([1.2] * 12)
    del columns["v(xbuf.stage1)"]
    with pytest.raises(MeasureError, match="missing"):
        model_params.rest_parameters(columns, 3.3)


def test_garbled_rest_sweep_fails(tmp_path):
    path = tmp_path / "rest.dat"
    write(path, rest_record([1.2] * 12))
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_params.rest_parameters(read_wrdata(str(path)), 3.3)


# Injection

def test_injection_bands_recover_a_known_charge_slope():
    vdda = 3.3
    edge = 1e-6
    time, onb = first_order(edge, 0.6e-6, 0.6e-6, vdda, 0.0, 5e-6, dt=1e-9)
    farad = [2e-13 if g < vdda / 2 else -1e-13 for g in onb]
    node = [0.7] * len(time)
    for index in range(1, len(time) - 1):
        rate = (onb[index + 1] - onb[index - 1]) / (time[index + 1] - time[index - 1])
        node[index] = 0.7 + model_params.SOURCE_OHM * farad[index] * rate
    found, explained = model_params.injection_bands(time, node, onb, edge, edge + 0.5e-6, edge + 3.5e-6, vdda)
    assert found["volts"] == pytest.approx(0.7)
    for band in range(model_params.INJECTION_BANDS):
        expected = 2e-13 if band < model_params.INJECTION_BANDS // 2 else -1e-13
        if abs(found[f"farad_{band}"]) > 0:
            assert found[f"farad_{band}"] == pytest.approx(expected, rel=0.05)
    assert explained > 95


# Comparison

def test_error_is_relative_to_the_transistors_in_both_orders():
    longer = [((14e-6, 3.3e-6, 0.5), (14e-6, 3.0e-6, 0.5))]
    shorter = [((14e-6, 3.0e-6, 0.5), (14e-6, 3.3e-6, 0.5))]
    assert model_compare.settle_error_pct(longer) == pytest.approx(100 * 0.3 / 3.3)
    assert model_compare.settle_error_pct(shorter) == pytest.approx(10.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_worst_pair_is_picked_whatever_its_place(order):
    pairs = [((1e-6, 3.0e-6, 0.5), (1e-6, 3.1e-6, 0.5)),
             ((2e-6, 3.0e-6, -0.5), (2e-6, 2.4e-6, -0.5)),
             ((3e-6, 3.0e-6, 0.5), (3e-6, 3.3e-6, 0.5))]
    assert model_compare.settle_error_pct([pairs[i] for i in order]) == pytest.approx(20.0)


def test_steps_are_paired_by_time_and_sign():
    transistor = [(14e-6, 3.2e-6, 0.5), (26e-6, 3.4e-6, -0.5)]
    model = [(26.0e-6, 3.1e-6, -0.5), (14.0e-6, 3.0e-6, 0.5)]
    pairs = model_compare.pair_steps(transistor, model)
    assert [p[1][2] for p in pairs] == [0.5, -0.5]
    with pytest.raises(MeasureError):
        model_compare.pair_steps(transistor, model[:1])
    with pytest.raises(MeasureError):
        model_compare.pair_steps(transistor, [(14e-6, 3.0e-6, -0.5), (26e-6, 3.1e-6, -0.5)])


def settle_record(stop=40e-6, dt=10e-9, tau=0.4e-6, bypass_until=4e-6):
    """A bypass forced to 3 V, then reads of 0.2 V and, from 14 to 26 us, 0.7 V.

    Each read settles as a first-order lag, so the settling time to 1 mV is
    tau ln(step / 1 mV) from the request.
    """
    time, tester, select, bypass = [], [], [], []
    value, now = 3.0, 0.0
    while now <= stop:
        in_bypass = now < bypass_until
        select_level = 1.8 if 14e-6 <= now < 26e-6 else 0.0
        level = 3.0 if in_bypass else (0.7 if select_level else 0.2)
        time.append(now)
        tester.append(value)
        select.append(select_level)
        bypass.append(1.8 if in_bypass else 0.0)
        value += (level - value) * (1 - math.exp(-dt / tau))
        now += dt
    return {"time": time, "v(tester)": tester, "v(req_s0)": select, "v(req_s1)": [0.0] * len(time),
            "v(req_byp)": bypass}


def write_settle_record(path, **options):
    write(path, settle_record(**options))


def test_equal_records_compare_to_zero(tmp_path):
    path = tmp_path / "record.dat"
    write_settle_record(path)
    run = subprocess.run([sys.executable, COMPARE, str(path), str(path)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "settle_error_pct = 0.000" in run.stdout


def test_missing_record_fails(tmp_path):
    path = tmp_path / "record.dat"
    write_settle_record(path)
    run = subprocess.run([sys.executable, COMPARE, str(path), str(tmp_path / "none.dat")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "settle_error_pct" not in run.stdout


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.dat"
    write_settle_record(path)
    garbled = tmp_path / "garbled.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    garbled.write_text("\n".join(lines) + "\n")
    run = subprocess.run([sys.executable, COMPARE, str(path), str(garbled)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "not a number" in run.stderr


def test_buffered_steps_leave_the_bypass_out_and_settle_as_a_lag():
    steps = model_compare.buffered_steps(settle_record())
    assert [round(start * 1e6, 2) for start, _, _ in steps] == [4.0, 14.0, 26.0]
    assert steps[0][2] == pytest.approx(-2.8, abs=0.01)
    assert steps[1][2] == pytest.approx(0.5, abs=0.01)
    assert steps[2][2] == pytest.approx(-0.5, abs=0.01)
    assert steps[0][1] == pytest.approx(0.4e-6 * math.log(2.8 / 1e-3), abs=20e-9)
    assert steps[1][1] == pytest.approx(0.4e-6 * math.log(0.5 / 1e-3), abs=20e-9)


def test_a_slower_record_settles_later_by_its_time_constant():
    fast = model_compare.buffered_steps(settle_record(tau=0.4e-6))
    slow = model_compare.buffered_steps(settle_record(tau=0.8e-6))
    pairs = model_compare.pair_steps(fast, slow)
    assert model_compare.settle_error_pct(pairs) == pytest.approx(100.0, rel=0.02)


def test_requests_that_move_together_are_one_edge():
    columns = settle_record()
    columns["v(req_s1)"] = list(columns["v(req_s0)"])
    assert len(model_compare.buffered_steps(columns)) == 3


def test_record_without_the_bypass_request_fails():
    columns = settle_record()
    del columns["v(req_byp)"]
    with pytest.raises(MeasureError, match="missing"):
        model_compare.buffered_steps(columns)


def test_record_of_a_bypass_alone_fails():
    columns = settle_record(stop=10e-6)
    columns["v(req_byp)"] = [1.8 if t >= 5e-6 else 0.0 for t in columns["time"]]
    with pytest.raises(MeasureError, match="no buffered read"):
        model_compare.buffered_steps(columns)


def test_parameters_fail_without_a_block_run(tmp_path):
    environment = dict(os.environ, SIGNOFF_VDD="3.3", SIGNOFF_VCCD="1.8", SIGNOFF_CORNER="tt")
    run = subprocess.run([sys.executable, PARAMS, str(tmp_path), str(tmp_path / "model.params")],
                         capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert not (tmp_path / "model.params").exists()


# Trim step

TRIM_CODES = list(range(-63, 64, 7))


def trim_record(step, base=20e-6, misses=None, codes=TRIM_CODES, vdda=3.3):
    """Operating points of the buffer at each code, offset = base + step code + miss (V)."""
    misses = misses or {}
    inp = 0.7
    columns = {name: [] for name in ("v-sweep", "v(code)", "v(inp)", "v(padi)", "v(vbp)",
                                     "v(t6)", "v(t5)", "v(t0)")}
    for code in codes:
        magnitude = abs(code)
        columns["v-sweep"].append(code)
        columns["v(code)"].append(code)
        columns["v(inp)"].append(inp)
        columns["v(padi)"].append(inp + base + step * code + misses.get(code, 0.0))
        columns["v(vbp)"].append(vdda - 1.1)
        columns["v(t6)"].append(vdda if code < 0 else 0.0)
        columns["v(t5)"].append(vdda if magnitude >= 32 else 0.0)
        columns["v(t0)"].append(vdda if magnitude % 2 else 0.0)
    return columns


@pytest.mark.parametrize("step", [0.197e-3, -0.169e-3])
def test_trim_step_is_the_slope_in_mv_with_its_sign(step):
    found, fit = model_params.trim_parameters(trim_record(step), 3.3)
    assert found["trim_step_mv"] == pytest.approx(1e3 * step, rel=1e-6)
    assert fit["trim_line_error_steps"] == pytest.approx(0.0, abs=1e-6)


def test_trim_step_does_not_depend_on_the_record_order():
    columns = trim_record(0.24e-3)
    reversed_columns = {name: values[::-1] for name, values in columns.items()}
    found, _ = model_params.trim_parameters(reversed_columns, 3.3)
    assert found["trim_step_mv"] == pytest.approx(0.24, rel=1e-6)


# Each set of misses has no mean and no slope, so the line stays on the true step
# and the misses are the residuals: x, x and -2x at codes 7, -7 and 0, and y, y, -y
# and -y at codes 63, -63, 56 and -56.
def line_misses(step, x, y):
    return {7: x * step, -7: x * step, 0: -2 * x * step,
            63: y * step, -63: y * step, 56: -y * step, -56: -y * step}


@pytest.mark.parametrize("x, y, worst", [(0.1, 0.15, 0.2), (0.05, 0.3, 0.3)])
def test_worst_line_error_is_picked_in_steps(x, y, worst):
    step = 0.2e-3
    found, fit = model_params.trim_parameters(trim_record(step, misses=line_misses(step, x, y)), 3.3)
    assert found["trim_step_mv"] == pytest.approx(0.2, rel=1e-6)
    assert fit["trim_line_error_steps"] == pytest.approx(worst, rel=1e-6)


def test_trim_record_from_a_file(tmp_path):
    path = tmp_path / "trim.dat"
    write(path, trim_record(-0.2e-3))
    found, _ = model_params.trim_parameters(read_wrdata(str(path)), 3.3)
    assert found["trim_step_mv"] == pytest.approx(-0.2, rel=1e-6)


def test_missing_trim_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_params.trim_parameters(read_wrdata(str(tmp_path / "trim.dat")), 3.3)


def test_garbled_trim_record_fails(tmp_path):
    path = tmp_path / "trim.dat"
    write(path, trim_record(0.2e-3))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_params.trim_parameters(read_wrdata(str(path)), 3.3)


@pytest.mark.parametrize("column", ["v(padi)", "v(t0)", "v(code)"])
def test_trim_record_without_a_column_fails(column):
    columns = trim_record(0.2e-3)
    del columns[column]
    with pytest.raises(MeasureError, match="missing"):
        model_params.trim_parameters(columns, 3.3)


@pytest.mark.parametrize("line, index", [("v(t6)", 3), ("v(t5)", 0), ("v(t0)", 10)])
def test_trim_line_that_is_not_its_code_fails(line, index):
    columns = trim_record(0.2e-3)
    columns[line][index] = 3.3 - columns[line][index]
    with pytest.raises(MeasureError, match="sign and magnitude"):
        model_params.trim_parameters(columns, 3.3)


def test_codes_of_one_sign_fail():
    codes = [0, 7, 14, 21, 28]
    with pytest.raises(MeasureError, match="two codes of each sign"):
        model_params.trim_parameters(trim_record(0.2e-3, codes=codes), 3.3)


def test_code_off_its_integer_fails():
    columns = trim_record(0.2e-3)
    columns["v(code)"][4] += 0.3
    with pytest.raises(MeasureError, match="no trim code"):
        model_params.trim_parameters(columns, 3.3)


def test_unbiased_buffer_fails():
    columns = trim_record(0.2e-3)
    columns["v(vbp)"] = [3.3] * len(columns["v(vbp)"])
    with pytest.raises(MeasureError, match="not biased"):
        model_params.trim_parameters(columns, 3.3)


def test_trim_that_moves_nothing_fails():
    with pytest.raises(MeasureError, match="only"):
        model_params.trim_parameters(trim_record(0.0), 3.3)


# Bus B

BUSB_LAWS = {
    "busb_switch_gn": 0.8e-3, "busb_switch_gp": 2.4e-3, "busb_switch_vtp": 0.78,
    "busb_path_gn": 2.0e-3, "busb_path_gp": 5.0e-3, "busb_path_vtp": 0.74,
}
VT0, BODY, PROTECT, VDDA, VCCD = 0.77, 0.2, 400.0, 3.3, 1.8


def busb_law(name, volts, on=VDDA, onb=0.0, lower=None, upper=None):
    """Conductance of a bus B switch with its gates at `on` and `onb`."""
    lower = volts if lower is None else lower
    upper = volts if upper is None else upper
    n_drive = max(on - lower - VT0 - BODY * lower, 0.0)
    p_drive = max(upper - onb - BUSB_LAWS[f"busb_{name}_vtp"], 0.0)
    return BUSB_LAWS[f"busb_{name}_gn"] * n_drive + BUSB_LAWS[f"busb_{name}_gp"] * p_drive


def test_lag_through_two_points_gives_its_delay_and_time_constant():
    for rising, levels in ((True, (0.5, 0.8)), (False, (0.8, 0.5))):
        delay, tau = 0.3e-6, 4e-6
        points = []
        for level in levels:
            share = (1 - level) if rising else level
            points.append((1e-6 + delay + tau * math.log(1 / share), level * VDDA))
        found = model_params.lag_through(1e-6, points[0], points[1], rising, VDDA)
        assert found[0] == pytest.approx(delay, abs=1e-9)
        assert found[1] == pytest.approx(tau, rel=1e-6)


def test_rising_lag_through_falling_points_fails():
    with pytest.raises(MeasureError, match="wrong order"):
        model_params.lag_through(0.0, (1e-6, 0.8 * VDDA), (2e-6, 0.5 * VDDA), True, VDDA)


def busb_law_record(park=2000.0):
    volts = [0.05 + 0.063 * k for k in range(51)]
    channel = [1.0 / busb_law("switch", v) for v in volts]
    path = [1.0 / busb_law("path", v) for v in volts]
    return {
        "v(node)": volts,
        "r_pair": [2 * c for c in channel],
        "r_total": [c + p + PROTECT for c, p in zip(channel, path)],
        "r_park_path": [park + 1.0 / busb_law("path", 0.1) + PROTECT] * len(volts),
    }


def test_busb_laws_and_park_come_back_from_their_sweep():
    found, fit = model_params.busb_law_parameters(busb_law_record(), VDDA, VT0, BODY, PROTECT)
    for name, value in BUSB_LAWS.items():
        assert found[name] == pytest.approx(value, rel=0.03), name
    assert found["busb_park_ohm"] == pytest.approx(2000.0, rel=0.03)
    assert fit["busb_switch_fit_error_pct"] < 2 and fit["busb_path_fit_error_pct"] < 2


def test_busb_path_left_without_resistance_fails():
    record = busb_law_record()
    record["r_total"] = [0.4 * r for r in record["r_pair"]]
    with pytest.raises(MeasureError, match="not positive"):
        model_params.busb_law_parameters(record, VDDA, VT0, BODY, PROTECT)


def admittance_record(farad, series=630.0, park=2000.0, drift=0.0):
    found = {"frequency": [0.5e6, 0.75e6, 1e6], "y_real": [], "y_imag": []}
    for index, hertz in enumerate(found["frequency"]):
        inner = complex(1 / park, 2 * math.pi * hertz * farad * (1 + drift * index))
        admittance = 1 / (series + 1 / inner)
        found["y_real"].append(admittance.real)
        found["y_imag"].append(admittance.imag)
    return found


@pytest.mark.parametrize("farad", [0.6e-12, 1.2e-12])
def test_busb_capacitance_behind_the_series_resistance(farad):
    assert model_params.busb_farad(admittance_record(farad), 630.0) == pytest.approx(farad, rel=0.01)


def test_busb_capacitance_that_moves_with_frequency_fails():
    with pytest.raises(MeasureError, match="moves with frequency"):
        model_params.busb_farad(admittance_record(1e-12, drift=0.5), 630.0)


BUSB_EDGES = {
    "busb_on_close": (0.3e-6, 4e-6), "busb_onb_close": (6e-6, 2e-6),
    "busb_on_open": (20e-9, 150e-9), "busb_onb_open": (30e-9, 200e-9),
    "busb_path_on_close": (40e-9, 400e-9), "busb_path_onb_close": (600e-9, 500e-9),
    "busb_path_on_open": (15e-9, 100e-9), "busb_path_onb_open": (25e-9, 120e-9),
}


def line(now, closing_name, opening_name, on_line, edges_made, planted):
    """ON (on_line) or ONB of a lag line through its edges, each from the rail it left."""
    made, edge = edges_made(now)
    name = closing_name if made else opening_name
    delay, tau = planted[name]
    since = now - edge - delay
    if since <= 0:
        share = 0.0
    else:
        share = 1 - math.exp(-since / tau)
    rising = made == on_line
    return VDDA * share if rising else VDDA * (1 - share)


def solve_current(passes, drop):
    """Current I that the moving switch passes with I through the rest of the path."""
    low, high = 0.0, drop / PROTECT
    for _ in range(50):
        middle = 0.5 * (low + high)
        if passes(middle) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def busb_gate_record(planted, dt=20e-9, park=2000.0, open_fall=100e-9, open_rise=700e-9):
    close, path_open, path_close, release, stop = 2.001e-6, 47.001e-6, 55.001e-6, 100.001e-6, 108e-6

    def channel_made(now):
        if close <= now < release:
            return True, close
        return False, (release if now >= release else -1.0)

    def path_made(now):
        if path_open <= now < path_close:
            return False, path_open
        return True, (path_close if now >= path_close else -1.0)

    record = {name: [] for name in ("time", "v(selb0)", "v(pathb)", "in_low", "pads_low", "in_high")}
    now = 0.0
    while now <= stop:
        on = line(now, "busb_on_close", "busb_on_open", True, channel_made, planted)
        onb = line(now, "busb_onb_close", "busb_onb_open", False, channel_made, planted)
        pon = line(now, "busb_path_on_close", "busb_path_on_open", True, path_made, planted)
        ponb = line(now, "busb_path_onb_close", "busb_path_onb_open", False, path_made, planted)
        for name, volts_in, volts_pads in (("in_low", 0.3, 0.25), ("in_high", VDDA - 0.3, VDDA - 0.35)):
            if path_open <= now < release:
                fixed = 1.0 / busb_law("switch", volts_in)

                def passes(amps):
                    busb = volts_in - amps * fixed
                    padsi = volts_pads + amps * PROTECT
                    return busb_law("path", 0, on=pon, onb=ponb, lower=padsi, upper=busb) * (busb - padsi)
            else:
                fixed = 1.0 / busb_law("path", volts_pads) + PROTECT

                def passes(amps):
                    busb = volts_pads + amps * fixed
                    return busb_law("switch", 0, on=on, onb=onb, lower=busb, upper=volts_in) * (volts_in - busb)
            record[name].append(solve_current(passes, volts_in - volts_pads))
        made, edge = channel_made(now)
        parked = (not made and (edge < 0 or now >= edge + open_rise)) or (made and now < edge + open_fall)
        park_amps = 0.25 / (park + 1.0 / busb_law("path", 0.25) + PROTECT) if parked else 0.0
        record["pads_low"].append(record["in_low"][-1] - park_amps)
        record["time"].append(now)
        record["v(selb0)"].append(VCCD if made else 0.0)
        record["v(pathb)"].append(0.0 if path_open <= now < path_close else VCCD)
        now += dt
    return record


def busb_edges_found(record):
    found, _ = model_params.busb_gate_parameters(record, VDDA, VCCD, BUSB_LAWS, VT0, BODY, PROTECT)
    return found


def test_busb_gate_lines_come_back_through_the_switch_currents():
    found = busb_edges_found(busb_gate_record(BUSB_EDGES))
    for name, (delay, tau) in BUSB_EDGES.items():
        assert found[f"{name}_tau"] == pytest.approx(tau, rel=0.05), name
        assert found[f"{name}_delay"] == pytest.approx(delay, abs=max(0.05 * tau, 25e-9)), name
    assert found["busb_open_fall_delay"] == pytest.approx(100e-9, abs=25e-9)
    assert found["busb_open_rise_delay"] == pytest.approx(700e-9, abs=25e-9)


def test_busb_channel_that_closes_twice_as_slowly_is_told_apart():
    slow = dict(BUSB_EDGES, busb_on_close=(0.3e-6, 8e-6))
    found = busb_edges_found(busb_gate_record(slow))
    assert found["busb_on_close_tau"] == pytest.approx(8e-6, rel=0.05)
    assert found["busb_onb_close_tau"] == pytest.approx(2e-6, rel=0.05)


def test_busb_record_without_a_conducting_channel_fails():
    record = busb_gate_record(BUSB_EDGES)
    record["in_low"] = [0.0] * len(record["time"])
    record["in_high"] = [0.0] * len(record["time"])
    with pytest.raises(MeasureError, match="no current"):
        busb_edges_found(record)


def test_busb_record_with_its_requests_out_of_order_fails():
    record = busb_gate_record(BUSB_EDGES)
    record["v(pathb)"] = [VCCD] * len(record["time"])
    with pytest.raises(MeasureError):
        busb_edges_found(record)


def test_busb_record_without_a_column_fails():
    record = busb_gate_record(BUSB_EDGES)
    del record["pads_low"]
    with pytest.raises(MeasureError, match="pads_low"):
        busb_edges_found(record)


# Model's parameter file

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
@pytest.mark.parametrize("damage", ["drop", "garble"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, damage):
    source = os.path.join(HERE, "cases", "model", "tt.params")
    lines = open(source).read().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("buffer_slew_up "))
    if damage == "drop":
        del lines[index]
    else:
        lines[index] = "buffer_slew_up fast"
    params = tmp_path / "model.params"
    params.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl", "bectap_ctrl.sv"),
                    os.path.join(ROOT, "model", "bectap_model.sv"),
                    os.path.join(ROOT, "model", "bectap_model_bench.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+bectap_params={params}", "+sequence=ready"],
                         capture_output=True, text=True)
    assert "FATAL" in run.stdout + run.stderr
    assert "pad_error_mv" not in run.stdout


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_model_runs_on_the_whole_parameter_file(tmp_path):
    params = os.path.join(HERE, "cases", "model", "tt.params")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl", "bectap_ctrl.sv"),
                    os.path.join(ROOT, "model", "bectap_model.sv"),
                    os.path.join(ROOT, "model", "bectap_model_bench.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary), f"+bectap_params={params}", "+sequence=settle",
                          f"+record={tmp_path / 'record.dat'}"], capture_output=True, text=True)
    assert "FATAL" not in run.stdout + run.stderr
    assert "finish called" in run.stdout
