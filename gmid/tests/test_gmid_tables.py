"""A table that is missing, empty or garbled must fail, naming the file."""

import pytest

from synthetic_device import synthetic_table
from gmid import TableError, load_table, lookup


def test_missing(tables):
    with pytest.raises(TableError, match=r"nfet_ss_125C\.csv does not exist"):
        lookup("nfet", "id_w", gm_id=10, l=1, corner="ss", temp=125, tables=tables)


def test_empty(tables):
    (tables / "nfet_ff_27C.csv").write_text("")
    with pytest.raises(TableError, match=r"nfet_ff_27C\.csv is empty"):
        lookup("nfet", "id_w", gm_id=10, l=1, corner="ff", tables=tables)


def test_header_without_rows(tmp_path):
    path = tmp_path / "nfet_tt_27C.csv"
    path.write_text(synthetic_table().split("l_um")[0] + "l_um,vds_v,gm_id,id_w,vgs,gm_gds,ft\n")
    with pytest.raises(TableError, match=r"nfet_tt_27C\.csv is empty"):
        load_table(path)


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace("gm_gds", "gain"), "expected the columns"),
    (lambda text: text.replace("\n1,0.5,10,", "\n1,0.5,ten,", 1), "'ten' is not a number"),
    (lambda text: text.replace("\n1,0.5,10,", "\n1,0.5,nan,", 1), "not finite"),
    (lambda text: text.replace("\n1,0.5,10,", "\n1,0.5,10,2,", 1), "fields"),
    (lambda text: text.replace("\n1,0.5,10,", "\n1,0.5,20,", 1), "does not rise steadily"),
    (lambda text: text.replace("# corner = tt\n", ""), "lacks its '# corner"),
    (lambda text: text[: len(text) // 2] + "\x00\x01garbage", "line"),
])
def test_garbled(tmp_path, damage, words):
    path = tmp_path / "nfet_tt_27C.csv"
    path.write_text(damage(synthetic_table()))
    with pytest.raises(TableError, match=words) as error:
        load_table(path)
    assert "nfet_tt_27C.csv" in str(error.value)


def test_table_of_another_corner(tables):
    (tables / "nfet_ss_27C.csv").write_text(synthetic_table(corner="tt"))
    with pytest.raises(TableError, match="corner = tt, expected ss"):
        lookup("nfet", "id_w", gm_id=10, l=1, corner="ss", tables=tables)


def test_binary_file(tables):
    (tables / "nfet_tt_-40C.csv").write_bytes(b"\x80\x81\xfe\xff" * 50)
    with pytest.raises(TableError, match=r"nfet_tt_-40C\.csv"):
        lookup("nfet", "id_w", gm_id=10, l=1, temp=-40, tables=tables)
