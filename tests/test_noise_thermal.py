"""The noise bench's thermal-noise fix: arithmetic on small inputs, then ngspice on one closed switch.

The tests whose names start with test_ngspice run ngspice with the PDK's models.
"""

import importlib.util
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("noise_thermal", ROOT / "benches" / "noise_thermal.py")
noise_thermal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_thermal)

FOUR_KT_27C = 4 * 1.380649e-23 * 300.15
BAND = (10.0, 1e6)
WIDTH = BAND[1] - BAND[0]
SWITCH = "m.xsw.msky130_fd_pr__nfet_g5v0d10v5"


def raw(values, plot="Integrated Noise - V^2 or A^2"):
    lines = ["Title: synthetic", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(values)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2" for index, name in enumerate(values)]
    lines += ["Values:", f" 0\t{list(values.values())[0]:.15e}"]
    lines += [f"\t{value:.15e}" for value in list(values.values())[1:]]
    return "\n".join(lines) + "\n"


def synthetic(source_ohms=10e3, switch_ohms=200.0, transfer_ohms=200.0, channel=-1e-12, extra=None):
    """Totals of a source resistor at unity gain and one switch whose model noise is wrong.

    A current across the switch reaches the output through transfer_ohms.
    """
    source = FOUR_KT_27C * source_ohms * WIDTH
    probe = FOUR_KT_27C / 1e9 * transfer_ohms**2 * WIDTH
    terms = {"onoise_total_rsrc_thermal": source, "onoise_total_rsrc_1overf": 0.0,
             f"onoise_total.{SWITCH}.id": channel, f"onoise_total.{SWITCH}.rd": 1e-14,
             f"onoise_total.{SWITCH}.1overf": 2e-14,
             "onoise_total_rprobe_thermal": probe, "onoise_total_rprobe_1overf": 0.0}
    terms.update(extra or {})
    totals = {"onoise_total": sum(terms.values()), "inoise_total_rsrc": source}
    totals.update(terms)
    totals["onoise_total_rsrc"] = source
    totals[f"onoise_total.{SWITCH}"] = channel + 1e-14 + 2e-14
    totals["onoise_total_rprobe"] = probe
    setup = "\n".join(["temp_c 27", f"source rsrc {source_ohms:g}", "band 10 1E+06",
                       f"switch {SWITCH} rprobe 1e9 {1 / switch_ohms:.9g}"]) + "\n"
    return totals, setup


def write(folder, totals, setup):
    (folder / noise_thermal.TOTALS).write_text(raw(totals))
    (folder / noise_thermal.SETUP).write_text(setup)
    return folder


# Arithmetic

def test_floor_is_4ktr():
    # 10 kohm over 1 MHz at 27 C is 12.87 uVrms
    floor = noise_thermal.source_floor(27, 10e3, (0, 1e6))
    assert math.sqrt(floor) * 1e6 == pytest.approx(12.875, abs=1e-3)
    assert noise_thermal.source_floor(-40, 10e3, (0, 1e6)) == pytest.approx(floor * 233.15 / 300.15)


def test_channel_noise_is_4ktgds_times_transfer_squared():
    gds, transfer = 1 / 250, 300.0
    probe = FOUR_KT_27C / 2e9 * transfer**2 * WIDTH
    expected = FOUR_KT_27C * gds * transfer**2 * WIDTH
    assert noise_thermal.channel_noise(probe, 2e9, gds) == pytest.approx(expected, rel=1e-12)


def test_replacement_gives_4kt_of_source_and_switch(tmp_path):
    totals, setup = synthetic()
    noise, floor, notes = noise_thermal.evaluate(write(tmp_path, totals, setup))
    expected = FOUR_KT_27C * (10e3 + 200) * WIDTH + 1e-14 + 2e-14
    assert noise == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-9)
    assert floor == pytest.approx(math.sqrt(FOUR_KT_27C * 10e3 * WIDTH) * 1e6, rel=1e-9)
    assert "-1.0000e-12" in notes[1]


def test_replacement_uses_the_transfer_not_the_on_resistance(tmp_path):
    totals, setup = synthetic(switch_ohms=200, transfer_ohms=100)
    noise, _, _ = noise_thermal.evaluate(write(tmp_path, totals, setup))
    expected = FOUR_KT_27C * (10e3 + 100**2 / 200) * WIDTH + 3e-14
    assert noise == pytest.approx(math.sqrt(expected) * 1e6, rel=1e-9)


def test_generators_leave_out_the_device_sums():
    totals, _ = synthetic()
    terms = noise_thermal.generators(totals)
    assert "onoise_total_rsrc" not in terms and f"onoise_total.{SWITCH}" not in terms
    assert "onoise_total_rsrc_thermal" in terms and f"onoise_total.{SWITCH}.id" in terms
    assert sum(terms.values()) == pytest.approx(totals["onoise_total"], rel=1e-12)


# Failures

def test_ngspice_total_that_disagrees(tmp_path):
    totals, setup = synthetic()
    totals["onoise_total"] *= 2
    with pytest.raises(noise_thermal.NoiseError, match="add up to"):
        noise_thermal.evaluate(write(tmp_path, totals, setup))


def test_result_below_the_floor(tmp_path):
    # The output sees 90 % of the source's noise power and the switch adds 2 %
    totals, setup = synthetic(extra={"onoise_total_rsrc_thermal": FOUR_KT_27C * 9e3 * WIDTH})
    with pytest.raises(noise_thermal.NoiseError, match="below the source's own"):
        noise_thermal.evaluate(write(tmp_path, totals, setup))


def test_unlisted_negative_term(tmp_path):
    totals, setup = synthetic(extra={"onoise_total.m.xshunt.msky130_fd_pr__nfet_g5v0d10v5.id": -2e-12})
    with pytest.raises(noise_thermal.NoiseError, match=r"xshunt.*is negative"):
        noise_thermal.evaluate(write(tmp_path, totals, setup))


def test_small_unlisted_negative_term_stands(tmp_path):
    totals, setup = synthetic(extra={"onoise_total.m.xshunt.msky130_fd_pr__nfet_g5v0d10v5.id": -1e-15})
    noise, _, _ = noise_thermal.evaluate(write(tmp_path, totals, setup))
    assert noise > 0


def test_nan(tmp_path):
    totals, setup = synthetic()
    totals["onoise_total_rsrc_thermal"] = math.nan
    with pytest.raises(noise_thermal.NoiseError, match="nan"):
        noise_thermal.evaluate(write(tmp_path, totals, setup))


@pytest.mark.parametrize("damage, words", [
    (lambda setup: setup.replace(f"switch {SWITCH}", "switch m.xgone.msky130_fd_pr__nfet_g5v0d10v5"), "has no noise term"),
    (lambda setup: setup.replace("rprobe 1e9", "rnone 1e9"), "probe resistor"),
    (lambda setup: "\n".join(line for line in setup.split("\n") if not line.startswith("switch")), "no closed switch"),
    (lambda setup: setup.replace("band 10 1E+06", ""), "no 'band' line"),
    (lambda setup: setup.replace("temp_c 27", "temp_c hot"), "not a number"),
    (lambda setup: setup.replace("1e9", "0"), "must be positive"),
    (lambda setup: setup + setup.split("\n")[3] + "\n", "listed twice"),
    (lambda setup: setup + "fail the buffer output sits at 3.3 V\n", "operating point wrong"),
    (lambda setup: setup + "gain 2\n", "unknown line"),
])
def test_bad_setup(tmp_path, damage, words):
    totals, setup = synthetic()
    with pytest.raises(noise_thermal.NoiseError, match=words):
        noise_thermal.evaluate(write(tmp_path, totals, damage(setup)))


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("V^2", "V"), "sqrnoise"),
    (lambda text: text.split("Values:")[0], "not an ASCII raw file"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "values for"),
    (lambda text: text.replace("\t1.", "\tone", 1), "garbled"),
    (lambda text: text.replace("onoise_total\t", "inoise_sum\t"), "no onoise_total"),
])
def test_bad_totals(tmp_path, damage, words):
    totals, setup = synthetic()
    write(tmp_path, totals, setup)
    path = tmp_path / noise_thermal.TOTALS
    path.write_text(damage(path.read_text()))
    with pytest.raises(noise_thermal.NoiseError, match=words):
        noise_thermal.evaluate(tmp_path)


def test_missing_files(tmp_path, capsys):
    assert noise_thermal.main(["noise_thermal.py", str(tmp_path)]) == 1
    assert f"{noise_thermal.SETUP} is missing" in capsys.readouterr().err
    totals, setup = synthetic()
    (tmp_path / noise_thermal.SETUP).write_text(setup)
    assert noise_thermal.main(["noise_thermal.py", str(tmp_path)]) == 1
    assert f"{noise_thermal.TOTALS} is missing" in capsys.readouterr().err


def test_prints_the_figure(tmp_path, capsys):
    totals, setup = synthetic()
    assert noise_thermal.main(["noise_thermal.py", str(write(tmp_path, totals, setup))]) == 0
    printed = capsys.readouterr().out
    assert "vn_uvrms = 13.0" in printed


# ngspice

def run_case(folder, temp, vdd):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    deck = folder / "case.sp"
    deck.write_text("\n".join([f"* noise known answer at {temp} C",
                               f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                               f".temp {temp}", f".param vdd={vdd}",
                               f".include {CASES / 'noise_switch.sp'}", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    setup = noise_thermal.read_setup(folder / noise_thermal.SETUP)
    totals = noise_thermal.read_totals(folder / noise_thermal.TOTALS)
    on_resistance = 1 / sum(switch["gds"] for switch in setup["switches"])
    return setup, totals, on_resistance


def test_ngspice_known_answer(tmp_path):
    # 10 kohm through one closed switch: 12.87 uVrms of the source and the switch's own 4kT Ron
    setup, totals, on_resistance = run_case(tmp_path, 27, 3.3)
    noise, floor, _ = noise_thermal.evaluate(tmp_path)
    expected = math.sqrt(FOUR_KT_27C * (10e3 + on_resistance) * WIDTH) * 1e6
    assert floor == pytest.approx(12.87, abs=0.01)
    assert 100 < on_resistance < 400
    assert noise == pytest.approx(expected, rel=2e-3)
    assert noise == pytest.approx(12.9, abs=0.15)


def test_ngspice_cold_switch_reads_below_its_source_without_the_fix(tmp_path):
    setup, totals, on_resistance = run_case(tmp_path, -40, 3.6)
    four_kt = 4 * 1.380649e-23 * 233.15
    floor = four_kt * 10e3 * WIDTH
    assert totals[f"onoise_total.{setup['switches'][0]['device']}.id"] < 0
    assert totals["onoise_total"] < floor
    noise, _, _ = noise_thermal.evaluate(tmp_path)
    assert noise == pytest.approx(math.sqrt(four_kt * (10e3 + on_resistance) * WIDTH) * 1e6, rel=2e-3)
