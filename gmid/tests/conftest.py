import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gmid.lookup import table_name  # noqa: E402
from synthetic_device import synthetic_table  # noqa: E402


@pytest.fixture
def tables(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for device in ("nfet", "pfet"):
        (folder / table_name(device, "tt", 27)).write_text(synthetic_table(device))
    return folder
