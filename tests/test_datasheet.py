"""Tests of the datasheet generator"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


def test_points_and_samples(tmp_path):
    values = datasheet.read_values(write(tmp_path, "access,ss temp=125 vdd=2.7,52.64,ns,schematic\n"
                                                   "mismatch,tt temp=-40 vdd=2.7 sample 27,,bits,schematic\n"))
    assert values[0]["corner"] == "ss"
    assert values[0]["conditions"] == {"temp": "125", "vdd": "2.7"}
    assert values[0]["value"] == pytest.approx(52.64)
    assert values[1]["sample"] == 27
    assert values[1]["value"] is None


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "access,tt temp=27 vdd=3.3,fast,ns,schematic\n"))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\naccess,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_access_table_places_each_value(tmp_path):
    values = datasheet.read_values(write(tmp_path, "access,ss temp=125 vdd=2.7,52.64,ns,schematic\n"
                                                   "access,ff temp=-40 vdd=3.6,43.85,ns,schematic\n"))
    lines = datasheet.access_table(values)
    assert lines[0] == "| corner | 2.7 V, 125 C | 3.6 V, -40 C |"
    assert "| ss | 52.64 |  |" in lines
    assert "| ff |  | 43.85 |" in lines


def test_samples_count_the_missing(tmp_path):
    values = datasheet.read_values(write(tmp_path, "mismatch,tt temp=-40 vdd=2.7 sample 1,0,bits,schematic\n"
                                                   "mismatch,tt temp=-40 vdd=2.7 sample 2,,bits,schematic\n"))
    lines = datasheet.samples_table(values, ["mismatch"])
    assert lines[2].startswith("| mismatch | 2 | 1 | 0 | 0 bits |")


def test_fill_replaces_only_the_blocks():
    text = "intro\n<!-- begin generated: access -->\nold\n<!-- end generated -->\nend\n"
    filled = datasheet.fill(text, {"access": ["new"]})
    assert filled == "intro\n<!-- begin generated: access -->\nnew\n<!-- end generated -->\nend\n"


def test_fill_needs_a_place_for_every_table():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("no blocks\n", {"access": ["new"]})


def test_fill_rejects_an_unknown_block():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("<!-- begin generated: other -->\n<!-- end generated -->\n", {})


def test_fill_needs_the_end_marker():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill("<!-- begin generated: access -->\nold\n", {"access": ["new"]})
