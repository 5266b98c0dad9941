"""Known-answer tests of the stability and offset benches' measurements."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STABILITY = ROOT / "benches" / "stability.sp"
OFFSET = ROOT / "benches" / "offset.sp"
OFFSET_SCRIPT = ROOT / "benches" / "offset_schematic.sh"


def control_block(deck):
    text = deck.read_text()
    start = text.index("\n.control")
    end = text.index("\n.endc", start)
    return text[start + 1:end + len("\n.endc")]


def run_ngspice(deck_text, folder):
    deck = folder / "case.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    return result.stdout + result.stderr


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        found[name] = float(value)
    return found


# Loop under test
# The forward path is an ideal -A0 gain with one pole, a sum with an optional
# band-pass branch (gain g_band at f_band, quality q_band), and the output
# resistance r_out with c_out at PADI. INN carries c_in and r_in. A buffer
# subcircuit hangs off the loop with c_gate at stage1 and its Cc branch to a
# node of its own.
def loop_case(a0=1000.0, f1=1e3, r_out=1e3, c_out=100e-12, c_in=1e-12, r_in=1e15,
              g_band=0.0, f_band=10e6, q_band=1.0, c_gate=0.1e-12, sign=-1):
    l_band = 1e-6
    c_band = 1 / ((2 * math.pi * f_band) ** 2 * l_band)
    r_band = math.sqrt(l_band / c_band) / q_band
    c1 = 1 / (2 * math.pi * f1 * 1e3)
    netlist = f"""* loop case
.subckt buf out
rgnd stage1 0 1meg
cgate stage1 0 {c_gate}
rz stage1 zero 5k
cc zero out 7p
.ends
E1 x1 0 inn 0 {sign * a0}
R1 x1 x2 1k
C1 x2 0 {c1}
EB y1 0 inn 0 {sign * g_band}
LB y1 y2 {l_band}
CB y2 y3 {c_band}
RB y3 0 {r_band}
B2 x3 0 V = v(x2) + v(y3)
R2 x3 padi {r_out}
C2 padi 0 {c_out}
CIN inn 0 {c_in}
RIN inn 0 {r_in}
xbuf side buf
RSIDE side 0 1k
VPROBE padi inn dc 0 ac 0
IPROBE 0 padi dc 0 ac 0
IGATE 0 xbuf.stage1 dc 0 ac 0
CHOLDOUT padi 0 1e-18
CHOLDZERO xbuf.zero 0 1e-18
"""
    return netlist, dict(a0=a0, f1=f1, r_out=r_out, c_out=c_out, c_in=c_in, r_in=r_in,
                         g_band=g_band, f_band=f_band, r_band=r_band, l_band=l_band,
                         c_band=c_band, sign=sign)


def loop_gain(freq, p):
    s = 2j * math.pi * freq
    forward = p["a0"] / (1 + s / (2 * math.pi * p["f1"]))
    band = p["g_band"] * p["r_band"] / (p["r_band"] + s * p["l_band"] + 1 / (s * p["c_band"]))
    z_in = 1 / (1 / p["r_in"] + s * p["c_in"])
    z_out = p["r_out"] / (1 + s * p["r_out"] * p["c_out"])
    divider = 1 / (1 + s * p["r_out"] * p["c_out"]) * z_in / (z_in + z_out)
    return (forward + band) * divider


def expected_margins(p):
    freq = np.logspace(-2, 9, 200001)
    loop = loop_gain(freq, p)
    level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    return [(freq[k], 180 + phase[k]) for k in falls]


def stability_run(tmp_path, **case):
    netlist, params = loop_case(**case)
    output = run_ngspice(netlist + control_block(STABILITY) + "\n.end\n", tmp_path)
    return figures(output), params, output


def test_single_crossing_matches_the_analytic_loop(tmp_path):
    found, params, output = stability_run(tmp_path)
    margins = expected_margins(params)
    assert len(margins) == 1
    f_cross, margin = margins[0]
    assert 30 < margin < 70
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5), output
    assert found["ugf_mhz"] == pytest.approx(f_cross / 1e6, rel=0.01)
    assert found["crossings"] == 1


def test_loading_at_the_break_is_counted(tmp_path):
    # An input resistance equal to the output resistance halves the loop gain,
    # which a plain voltage ratio at the break would miss.
    found, params, output = stability_run(tmp_path, r_in=1e3, a0=2000)
    f_cross, margin = expected_margins(params)[0]
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(1000), abs=0.1)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5), output
    assert found["ugf_mhz"] == pytest.approx(f_cross / 1e6, rel=0.01)


@pytest.mark.parametrize("case, worst_first", [
    (dict(g_band=10.0, f_band=10e6, q_band=1.0, c_out=150e-12), True),
    (dict(g_band=10.0, f_band=10e6, q_band=1.0, c_out=50e-12), False),
])
def test_worst_of_two_crossings_in_either_order(tmp_path, case, worst_first):
    found, params, output = stability_run(tmp_path, **case)
    margins = expected_margins(params)
    assert len(margins) == 2
    first, second = margins[0][1], margins[1][1]
    assert (first < second) == worst_first
    assert abs(first - second) > 10
    assert found["crossings"] == 2, output
    assert found["pm_deg"] == pytest.approx(min(first, second), abs=1.0), output
    assert found["ugf_mhz"] == pytest.approx(margins[0][0] / 1e6, rel=0.02)


def test_positive_feedback_has_no_margin(tmp_path):
    found, _, output = stability_run(tmp_path, sign=1)
    assert math.isnan(found["pm_deg"]), output


def test_loop_below_unity_has_no_margin(tmp_path):
    found, _, output = stability_run(tmp_path, a0=0.5)
    assert math.isnan(found["pm_deg"]), output


def test_gate_capacitance_is_read_with_the_cc_branch_held(tmp_path):
    for c_gate in (0.1e-12, 0.35e-12):
        found, _, output = stability_run(tmp_path, c_gate=c_gate)
        assert found["cm6_pf"] == pytest.approx(c_gate * 1e12, rel=0.01), output


def test_missing_probe_gives_no_margin(tmp_path):
    netlist, _ = loop_case()
    netlist = netlist.replace("VPROBE padi inn dc 0 ac 0", "RSHORT padi inn 1m")
    output = run_ngspice(netlist + control_block(STABILITY) + "\n.end\n", tmp_path)
    assert math.isnan(figures(output)["pm_deg"]), output


# Offset
# The buffer is a follower with a known offset and the bank a divider, so the
# bench must read the offset back with its sign.
def follower_cells(offset_v, r_top="350k", r_bottom="650k"):
    return f"""* offset case cells
.subckt bectap_buffer INP INN OUT VBP EN ENB BYP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 TRIMB6 VDDA VSS
EOUT OUT SHIFT INP VSS 1
VSHIFT SHIFT VSS {offset_v}
.ends
.subckt bectap_bias IREF VBP EN ENB VDDA VSS
RTOP VDDA VBP {r_top}
RBOTTOM VBP VSS {r_bottom}
RLOAD VDDA VSS 50k
RIREF IREF VSS 200k
.ends
"""


def offset_deck(cells):
    body = OFFSET.read_text().split("\n", 1)[1]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include"))
    return "* offset case\n.param vdd=3.3\n" + cells + body + "\n"


@pytest.mark.parametrize("offset_mv", [2.0, -3.0])
def test_offset_reads_the_known_offset_with_its_sign(tmp_path, offset_mv):
    output = run_ngspice(offset_deck(follower_cells(offset_mv / 1000)), tmp_path)
    assert figures(output)["offset_mv"] == pytest.approx(offset_mv, abs=0.01), output


def test_offset_of_an_unbiased_buffer_is_nan(tmp_path):
    output = run_ngspice(offset_deck(follower_cells(0.002, r_top="1m")), tmp_path)
    assert math.isnan(figures(output)["offset_mv"]), output


# Schematic offset script
# The buffer and its core come from the stand-in schematics in tests/cases, the
# bank from the netlist, and the core's offset from the header's shift.
CASES = ROOT / "tests" / "cases" / "offset_schematic"


def script_env(tmp_path, netlist_text, shift_v=0.0015, spice=CASES):
    header = tmp_path / "header.spice"
    header.write_text(f"* header\n.param vdd=3.3 shift={shift_v}\n")
    netlist = tmp_path / "cells.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3",
               SIGNOFF_TEMP="27", SIGNOFF_SEED="1", BECTAP_SPICE=str(spice))
    return env


def bank_netlist():
    return (CASES / "bectap_bias.spice").read_text()


def run_script(env):
    return subprocess.run(["sh", str(OFFSET_SCRIPT)], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=300)


@pytest.mark.parametrize("offset_mv", [1.5, -2.0])
def test_schematic_script_prints_the_offset_with_its_sign(tmp_path, offset_mv):
    result = run_script(script_env(tmp_path, bank_netlist(), shift_v=offset_mv / 1000))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["offset_mv"] == pytest.approx(offset_mv, abs=0.01)


def test_schematic_script_takes_the_buffer_and_core_by_name(tmp_path):
    run_script(script_env(tmp_path, bank_netlist()))
    deck = (tmp_path / "offset_schematic.sp").read_text()
    assert f".include {CASES}/bectap_buffer.spice" in deck
    assert f".include {CASES}/bectap_trim.spice" in deck
    assert f".include {CASES}/bectap_buffer_core.spice" in deck


def test_schematic_script_logs_the_core_devices(tmp_path):
    result = run_script(script_env(tmp_path, bank_netlist()))
    log = (tmp_path / "offset_schematic.log").read_text()
    assert f"core from {CASES}/bectap_buffer_core.spice, 2 devices" in result.stdout
    assert "ESTAGE STAGE1 SHIFT INP VSS 1" in log


def test_schematic_script_refuses_a_core_in_the_netlist(tmp_path):
    drawn = bank_netlist() + ".subckt bectap_buffer_core INP INN STAGE1 MIRROR VBP ENB VDDA VSS\n.ends\n"
    result = run_script(script_env(tmp_path, drawn))
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_schematic_script_fails_without_the_bank(tmp_path):
    result = run_script(script_env(tmp_path, None))
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_schematic_script_fails_without_the_core_schematic(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "bectap_buffer.spice").write_text((CASES / "bectap_buffer.spice").read_text())
    (spice / "bectap_trim.spice").write_text((CASES / "bectap_trim.spice").read_text())
    result = run_script(script_env(tmp_path, bank_netlist(), spice=spice))
    assert result.returncode != 0
    assert "no schematic" in result.stderr and "bectap_buffer_core" in result.stderr


def test_schematic_script_fails_on_a_garbled_core(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "bectap_buffer.spice").write_text((CASES / "bectap_buffer.spice").read_text())
    (spice / "bectap_trim.spice").write_text((CASES / "bectap_trim.spice").read_text())
    (spice / "bectap_buffer_core.spice").write_text(
        ".subckt bectap_buffer_core INP INN STAGE1 MIRROR VBP ENB VDDA VSS\nM1 a b\n.ends\n")
    result = run_script(script_env(tmp_path, bank_netlist(), spice=spice))
    assert result.returncode != 0
    assert "offset_schematic:" in result.stderr
