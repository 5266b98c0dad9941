"""Each sized netlist against its generated sizing sheet."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gmid.sheet import check_netlist  # noqa: E402

SPICE = Path(__file__).resolve().parents[2] / "spice"


@pytest.mark.parametrize("block", ["bectap_buffer_core", "bectap_buffer", "bectap_bias"])
def test_netlist_follows_its_sheet(block):
    problems = check_netlist(SPICE / f"{block}.sizing.md", SPICE / f"{block}.spice", block)
    assert not problems, f"{block}.spice differs from {block}.sizing.md:\n  " + "\n  ".join(problems)
