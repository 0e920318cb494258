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
    lines = datasheet.access_table(values, {"access": "schematic"})
    assert lines[0] == "| corner | 2.7 V, 125 C | 3.6 V, -40 C |"
    assert "| ss | 52.64 |  |" in lines
    assert "| ff |  | 43.85 |" in lines


def test_samples_count_the_missing(tmp_path):
    values = datasheet.read_values(write(tmp_path, "mismatch,tt temp=-40 vdd=2.7 sample 1,0,bits,schematic\n"
                                                   "mismatch,tt temp=-40 vdd=2.7 sample 2,,bits,schematic\n"))
    lines = datasheet.samples_table(values, ["mismatch"], {"mismatch": "schematic"})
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


def project(tmp_path, deck_include="../ip/squef_top.sp"):
    """A small project: a top over two leaves, one of them drawn, and a bench file that holds the
    second parent idle."""
    (tmp_path / "ip").mkdir()
    (tmp_path / "benches" / "include").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "ip" / "squef_top.sp").write_text(
        "* top\n.subckt squef_top A B\nxdrawn A B squef_core\nxbank A\n+ B squef_bank\n.ends squef_top\n")
    (tmp_path / "ip" / "squef_bank.sp").write_text(
        "* bank\n.subckt squef_bank A B\nxleaf A B squef_ls\n.ends squef_bank\n")
    (tmp_path / "benches" / "include" / "held_bank.inc").write_text(
        "* held\n.subckt squef_bank A B\nrhold A 0 1k\n.ends squef_bank\n")
    (tmp_path / "benches" / "whole.sp").write_text(
        f"whole\n.include {deck_include}\n.include ../ip/squef_bank.sp\nxdut a b squef_top\n"
        ".control\nxnot a b squef_other\n.endc\n.end\n")
    (tmp_path / "benches" / "held.sp").write_text(
        "held\n.include ../ip/squef_top.sp\n.include include/held_bank.inc\nxdut a b squef_top\n.end\n")
    (tmp_path / "benches" / "leaf.sp").write_text("leaf\nxone a b squef_fuse r=5k\n.end\n")
    (tmp_path / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "whole_row"\nfigure = "whole.errors"\n')
    (tmp_path / "signoff" / "x.toml").write_text(
        'include = "signoff/limits.toml"\n'
        '[[bench]]\nname = "whole"\ndeck = "benches/whole.sp"\n'
        '[[bench]]\nname = "held"\ndeck = "benches/held.sp"\n'
        '[[bench]]\nname = "leaf"\ndeck = "benches/leaf.sp"\n'
        '[[bench]]\nname = "model"\ncommand = "true"\ncell = ["squef_core"]\n'
        '[[spec]]\nname = "held_row"\nfigure = "held.errors"\n'
        '[[spec]]\nname = "leaf_row"\nfigure = "leaf.errors"\n'
        '[[spec]]\nname = "model_row"\nfigure = "model.value"\n'
        '[[cell]]\nname = "squef_core"\nlayout = "build/gds/squef_core.gds"\n'
        '[[cell]]\nname = "squef_ls"\nlayout = "build/gds/squef_ls.gds"\n')
    return datasheet.config_rows(tmp_path / "signoff" / "x.toml")


def test_simulated_names_extractions_and_held_parents(tmp_path):
    config = project(tmp_path)
    assert datasheet.simulated(config, "whole_row") == "every drawn block extracted"
    assert datasheet.simulated(config, "held_row") == "extracted squef_core, squef_bank held idle"
    assert datasheet.simulated(config, "leaf_row") == "schematic"
    assert datasheet.simulated(config, "model_row") == "extracted squef_core"


def test_simulated_fails_on_a_missing_include(tmp_path):
    config = project(tmp_path, deck_include="../ip/no_such_file.sp")
    with pytest.raises(datasheet.DatasheetError, match="no such netlist"):
        datasheet.simulated(config, "whole_row")


def test_simulated_fails_on_an_unknown_row(tmp_path):
    config = project(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.simulated(config, "nothing")
