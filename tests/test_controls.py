import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import controls  # noqa: E402

VVP = os.path.join(ROOT, "build", "controls", "controls.vvp")
RTL = os.path.join(ROOT, "rtl", "bectap_ctrl.sv")
CONTROLS = os.path.join(ROOT, "benches", "lib", "controls.py")
PERIOD_NS = 100.0

DECK = """* test deck
.param t_boot=1u
Ven req_en 0 {vccd}
Vbyp req_byp 0 0
Vs0 req_s0 0 PWL(0 0 14u 0 14.002u {vccd}
+ 24u {vccd} 24.002u 0)
Vs1 req_s1 0 PWL(0 0 24u 0 24.002u {vccd})
.control
tran 5n 34u 0 20n
.endc
"""


def test_requests_cross_at_the_middle_of_each_edge():
    boot, stop, requests = controls.read_deck(DECK)
    assert boot == pytest.approx(1e-6)
    assert stop == pytest.approx(34e-6)
    assert requests["en"] == [(0.0, 1)]
    assert requests["byp"] == [(0.0, 0)]
    assert requests["s0"] == [(0.0, 0), (pytest.approx(14.001e-6), 1), (pytest.approx(24.001e-6), 0)]
    assert requests["s1"] == [(0.0, 0), (pytest.approx(24.001e-6), 1)]


def test_request_lines_are_in_time_order():
    _, _, requests = controls.read_deck(DECK)
    lines = controls.request_lines(requests)
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert "14001.000 s0 1" in lines
    assert "24001.000 s1 1" in lines


@pytest.mark.parametrize("value", ["0.9", "{vdd}", "1.8"])
def test_request_level_other_than_0_or_vccd_fails(value):
    with pytest.raises(controls.DeckError):
        controls.read_deck(DECK.replace("Vbyp req_byp 0 0", f"Vbyp req_byp 0 {value}"))


def test_bus_b_requests_default_to_0_and_are_read_when_given():
    _, _, requests = controls.read_deck(DECK)
    assert "busb" not in requests and "sb0" not in requests and "sb1" not in requests
    deck = DECK.replace("Vs1 req_s1", "Vbusb req_busb 0 PWL(0 0 20u 0 20.002u {vccd})\n"
                        "Vsb1 req_sb1 0 {vccd}\nVsb0 req_sb0 0 0\nVs1 req_s1")
    _, _, requests = controls.read_deck(deck)
    assert requests["busb"] == [(0.0, 0), (pytest.approx(20.001e-6), 1)]
    assert requests["sb1"] == [(0.0, 1)]
    assert requests["sb0"] == [(0.0, 0)]


def test_deck_without_a_request_fails():
    with pytest.raises(controls.DeckError, match="byp"):
        controls.read_deck(DECK.replace("Vbyp req_byp 0 0\n", ""))


def test_deck_without_t_boot_fails():
    with pytest.raises(controls.DeckError, match="t_boot"):
        controls.read_deck(DECK.replace(".param t_boot=1u\n", ""))


def test_falling_pwl_times_fail():
    with pytest.raises(controls.DeckError):
        controls.read_deck(DECK.replace("24u 0 24.002u {vccd})", "24u 0 23u {vccd})"))


def events(lines, stop="34000.000"):
    names = controls.OUTPUTS + ["unlocked"]
    text = [f"0.000 {name} 0" for name in names] + lines + [f"{stop} end 0"]
    return "\n".join(text) + "\n"


def test_pwl_source_keeps_each_edge():
    edges = controls.read_events(events(["3851.000 sel0 1", "14251.000 sel0 0"]), 34000.0)
    lines = controls.pwl_source("sel0", edges["sel0"])
    text = " ".join(lines)
    assert text.startswith("VSEL0 u_sel0 0 PWL(0 0 3851.000n 0 3851.500n 1")
    assert "14251.000n 1 14251.500n 0)" in text
    assert lines[-1] == "BSEL0 sel0 0 V = v(u_sel0) * v(vccd)"


def test_events_that_stop_early_fail():
    with pytest.raises(controls.DeckError, match="end"):
        controls.read_events(events([], stop="20000.000"), 34000.0)


def test_events_without_a_level_of_pathb_at_time_0_fail():
    text = events([]).replace("0.000 pathb 0\n", "")
    with pytest.raises(controls.DeckError, match="pathb"):
        controls.read_events(text, 34000.0)


def test_garbled_events_fail():
    with pytest.raises(controls.DeckError):
        controls.read_events(events(["3851.000 sel0"]), 34000.0)


def test_controller_closes_the_channel_after_the_wake(tmp_path):
    # The first read after the key: buf_en rises on the parked bus, and sel0 two
    # clocks (200 ns) later.
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    out = tmp_path / "pins.spice"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lib", "controls.py"),
                             str(deck), str(out), "--vvp", VVP], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    buf = next(line for line in text.splitlines() if line.startswith("VBUF_EN"))
    sel = next(line for line in text.splitlines() if line.startswith("VSEL0"))
    buf_rise = float(buf.split()[5].rstrip("n"))
    sel_rise = float(sel.split()[5].rstrip("n"))
    assert sel_rise - buf_rise == pytest.approx(200.0)


def default(name):
    """A parameter's default in the controller's source."""
    with open(RTL) as handle:
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", handle.read())
    assert match, f"no default for {name} in {RTL}"
    return int(match.group(1))


def rise(lines, source):
    """Time in ns at which a PWL source of the pins file first leaves 0."""
    line = next(line for line in lines if line.startswith(source + " "))
    return float(line.split()[5].rstrip("n"))


def test_controller_closes_bus_b_on_its_path_switch_first(tmp_path):
    # busb_req crosses at 20.001 us. The clock rises at 751 ns + k 100 ns, so the
    # third edge after it, at 20.251 us, closes the path switch, and IN2's bus B
    # channel follows BREAKB_CLOCKS later.
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("tran 5n 34u", "tran 5n 50u").replace(
        "Vs1 req_s1", "Vbusb req_busb 0 PWL(0 0 20u 0 20.002u {vccd})\nVsb1 req_sb1 0 {vccd}\nVs1 req_s1"))
    out = tmp_path / "pins.spice"
    result = subprocess.run([sys.executable, CONTROLS, str(deck), str(out), "--vvp", VVP],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    path_rise = rise(lines, "VPATHB")
    assert path_rise == pytest.approx(20251.0)
    assert rise(lines, "VSELB2") - path_rise == pytest.approx(default("BREAKB_CLOCKS") * PERIOD_NS)
    for source in ("VSELB0", "VSELB1", "VSELB3"):
        line = next(line for line in lines if line.startswith(source + " "))
        assert line == f"{source} u_{source[1:].lower()} 0 PWL(0 0)"


def test_missing_deck_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lib", "controls.py"),
                             str(tmp_path / "absent.sp"), str(tmp_path / "out.spice"), "--vvp", VVP],
                            capture_output=True, text=True)
    assert result.returncode != 0
