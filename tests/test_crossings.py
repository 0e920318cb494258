"""Tests of the crossings record"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CONFIG = """
kind = "models"
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
params = {vddc = 1.08}
[[bench]]
name = "ls"
deck = "benches/blocks/ls.sp"
"""


def test_figures_are_read_per_bench_and_corner():
    text = ("crossings: starting\n"
            "ls slow_cold: ls_tpd_ns=3.1, ls_wwl_rise_ns=9.5\n"
            "read tt temp=27.0 vdd=3.3: errors=0, access_ns=61.347\n"
            "row read_path, met on the schematic: 72.6 Ohm\n")
    assert crossings.parse_figures(text) == [
        ("ls", "slow_cold", "ls_tpd_ns=3.1, ls_wwl_rise_ns=9.5"),
        ("read", "tt", "errors=0, access_ns=61.347"),
    ]


def test_config_gives_corners_and_benches(tmp_path):
    path = tmp_path / "cross.toml"
    path.write_text(CONFIG)
    corners, benches = crossings.read_config(path)
    assert [corner["name"] for corner in corners] == ["slow_cold"]
    assert benches == ["ls"]
    assert "| slow_cold | ss | 2.7 | -40 | wcs | 1.08 |" in crossings.corner_table(corners)


@pytest.mark.parametrize("text", ["kind = ", "kind = \"models\"\n", CONFIG.replace("[[bench]]", "[x]")])
def test_garbled_or_empty_config_fails(tmp_path, text):
    path = tmp_path / "cross.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingsError):
        crossings.read_config(path)


def test_missing_config_fails_and_writes_nothing(tmp_path):
    doc = tmp_path / "crossings.md"
    status = crossings.main(["--config", str(tmp_path / "none.toml"), "--doc", str(doc)])
    assert status == 1
    assert not doc.exists()


def test_missing_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingsError):
        crossings.read_rows(tmp_path)


def test_values_are_read(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nread_path,slow_cold,70.6,Ohm,schematic\n")
    rows = crossings.read_rows(tmp_path)
    assert rows[0]["row"] == "read_path" and float(rows[0]["value"]) == pytest.approx(70.6)


def test_record_lists_misses(tmp_path):
    text = crossings.render("cross.toml", [], ["signoff", "sim"], 0,
                            "row x, missed on the schematic: 9 ns (at most 5)\n", [], [], "now")
    assert "missed on the schematic: 9 ns" in text
    assert "No table was written" in text
    path = tmp_path / "doc" / "crossings.md"
    crossings.write_atomically(path, text)
    assert path.read_text() == text
