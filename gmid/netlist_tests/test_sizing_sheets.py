"""Each sized netlist against its generated sizing sheet."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gmid.sheet import check_netlist  # noqa: E402

SPICE = Path(__file__).resolve().parents[2] / "spice"


# The trim's one sized device is its unit, a subcircuit of its own in the trim's file
@pytest.mark.parametrize("block, subcircuit", [
    ("bectap_buffer_core", "bectap_buffer_core"),
    ("bectap_buffer", "bectap_buffer"),
    ("bectap_bias", "bectap_bias"),
    ("bectap_trim", "bectap_trim_unit"),
])
def test_netlist_follows_its_sheet(block, subcircuit):
    problems = check_netlist(SPICE / f"{block}.sizing.md", SPICE / f"{block}.spice", subcircuit)
    assert not problems, f"{block}.spice differs from {block}.sizing.md:\n  " + "\n  ".join(problems)
