import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import fullscale  # noqa: E402

VVP = ROOT / "build" / "controls" / "controls.vvp"

# The files that the written decks include, copied into a project of the test's own
PROJECT_FILES = ["signoff/bectap.toml", "benches/lib/harness.spice", "benches/lib/port.spice",
                 "spice/bectap.spice"] + [f"benches/{name}.sp" for name in fullscale.BENCHES]

CONTROLLED = """* test deck
.param t_boot=1u
.include ../spice/bectap.spice
.include lib/port.spice
.include ../build/controls/test.spice
Ven req_en 0 {vccd}
Vbyp req_byp 0 0
Vs0 req_s0 0 0
Vs1 req_s1 0 0

.control
tran 5n 8u 0 50n
.endc
.end
"""


@pytest.fixture
def project(tmp_path):
    for name in PROJECT_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def rewrite(text, project, code):
    return fullscale.rewrite_deck(text, project / "benches", code, project / "harness.spice",
                                  project / "pins.spice")


def final_levels(path):
    """Last level of each VTRIM PWL in a controls file, as 0 or 1."""
    text = path.read_text().replace("\n+", " ")
    levels = {}
    for index in range(7):
        match = re.search(rf"^VTRIM{index} u_trim{index} 0 PWL\((.*)\)$", text, re.MULTILINE)
        assert match, f"no VTRIM{index} in {path}"
        levels[index] = int(match.group(1).split()[-1])
    return [levels[index] for index in range(7)]


@pytest.mark.parametrize("code, bits", [(63, [1, 1, 1, 1, 1, 1, 0]), (-63, [1] * 7),
                                        (5, [1, 0, 1, 0, 0, 0, 0]), (-2, [0, 1, 0, 0, 0, 0, 1])])
def test_bits_are_sign_and_magnitude(code, bits):
    assert fullscale.trim_bits(code) == bits


def test_code_beyond_full_scale_fails():
    with pytest.raises(fullscale.FullScaleError):
        fullscale.trim_bits(64)


def test_controlled_deck_gets_trim_requests_and_its_own_pins(project):
    text = rewrite(CONTROLLED, project, -63)
    assert f".include {project / 'pins.spice'}" in text
    assert f".include {project / 'benches/lib/port.spice'}" in text
    assert f".include {project / 'spice/bectap.spice'}" in text
    assert "build/controls" not in text
    for index in range(7):
        assert f"VREQT{index} req_t{index} 0 {{vccd}}" in text
    assert text.index("VREQT6") < text.index(".control")
    _, _, requests = fullscale.controls.read_deck(text)
    assert [requests[f"t{index}"] for index in range(7)] == [[(0.0, 1)]] * 7


def test_controlled_deck_with_its_own_requests_sets_them(project):
    sources = "".join(f"VREQT{index} req_t{index} 0 0\n" for index in range(7))
    text = rewrite(CONTROLLED.replace("Vs1 req_s1 0 0\n", "Vs1 req_s1 0 0\n" + sources), project, 63)
    assert text.count("VREQT0 ") == 1
    assert "VREQT5 req_t5 0 {vccd}" in text
    assert "VREQT6 req_t6 0 0" in text


def test_controlled_deck_with_a_set_request_fails(project):
    with pytest.raises(fullscale.FullScaleError, match="VREQT"):
        rewrite(CONTROLLED.replace("Vs1 req_s1 0 0\n", "Vs1 req_s1 0 0\nVREQT0 req_t0 0 {vccd}\n"),
                project, 63)


def test_missing_include_fails(project):
    with pytest.raises(fullscale.FullScaleError, match="lib/absent.spice"):
        rewrite(CONTROLLED.replace("lib/port.spice", "lib/absent.spice"), project, 63)


def test_deck_without_trim_sources_fails(project):
    deck = "* test deck\n.include ../spice/bectap.spice\n.control\n.endc\n"
    with pytest.raises(fullscale.FullScaleError, match="VTRIM0"):
        rewrite(deck, project, 63)


@pytest.mark.parametrize("code_name", sorted(fullscale.CODES))
def test_written_benches_carry_the_code(project, code_name):
    code = fullscale.CODES[code_name]
    bits = fullscale.trim_bits(code)
    path = fullscale.write(project, project / "build" / "fullscale", code_name, VVP)
    folder = path.parent
    assert not (project / "build" / "controls").exists()
    for name in ("kick", "supply"):
        deck = (folder / f"{name}.sp").read_text()
        assert f".include {folder / 'controls' / name}.spice" in deck
        assert final_levels(folder / "controls" / f"{name}.spice") == bits
    harness = (folder / "harness.spice").read_text()
    assert f".include {project / 'benches/lib/port.spice'}" in harness
    assert f"VREQT6 req_t6 0 {'{vccd}' if code < 0 else 0}" in harness
    assert f".include {folder / 'harness.spice'}" in (folder / "settle.sp").read_text()
    for name in ("stability", "noise"):
        assert "VTRIM0 trim0 0 {vccd}" in (folder / f"{name}.sp").read_text()
    for name in fullscale.BENCHES:
        assert f'deck = "{os.path.relpath(folder / name, project)}.sp"' in path.read_text()
