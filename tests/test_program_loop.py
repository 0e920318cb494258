"""Tests of the program loop resistance"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import program_loop  # noqa: E402


def strip_gds(path, layers=("Metal2", "Metal3", "Via1")):
    """A 10 um by 1 um strip on each metal given, with four Via1 cuts under it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    for name in layers:
        index = layout.layer(*program_loop.LAYERS[name])
        if name.startswith("Via"):
            for step in range(4):
                x = 1000 + step * 2000
                top.shapes(index).insert(db.Box(x, 405, x + 190, 595))
        else:
            top.shapes(index).insert(db.Box(0, 0, 10000, 1000))
    layout.write(str(path))
    return path


def test_strip_of_ten_squares(tmp_path):
    drawing = program_loop.Drawing(str(strip_gds(tmp_path / "strip.gds")))
    one = drawing.along(("Metal2",), 0, 0, 10, 1, "x")
    both = drawing.along(("Metal2", "Metal3"), 0, 0, 10, 1, "x")
    assert one == pytest.approx(10 * 0.088)
    assert both == pytest.approx(10 * 0.088 / 2)


def test_strip_across_is_a_tenth_of_a_square(tmp_path):
    drawing = program_loop.Drawing(str(strip_gds(tmp_path / "strip.gds")))
    assert drawing.along(("Metal2",), 0, 0, 10, 1, "y") == pytest.approx(0.1 * 0.088)


def test_cuts_in_parallel(tmp_path):
    drawing = program_loop.Drawing(str(strip_gds(tmp_path / "strip.gds")))
    assert drawing.cuts("Via1", 0, 0, 10, 1) == 4
    assert drawing.cut_resistance(("Via1",), 0, 0, 10, 1) == pytest.approx(9.0 / 4)
    assert drawing.cut_resistance(("Via1",), 0, 0, 10, 1, "high") == pytest.approx(20.0 / 4)


def test_strip_shares():
    assert program_loop.strip_share(16, 1) == pytest.approx(8 / 64)
    assert program_loop.strip_share(16, 0) == pytest.approx(7 / 64 + 2 / 256)


def test_gap_in_the_metal_fails(tmp_path):
    drawing = program_loop.Drawing(str(strip_gds(tmp_path / "strip.gds")))
    with pytest.raises(program_loop.LoopError, match="no Metal2"):
        drawing.along(("Metal2",), 0, 0, 12, 1, "x")


def test_missing_layer_fails(tmp_path):
    drawing = program_loop.Drawing(str(strip_gds(tmp_path / "strip.gds", ("Metal2",))))
    with pytest.raises(program_loop.LoopError, match="layer Via1"):
        drawing.cut_resistance(("Via1",), 0, 0, 10, 1)


def test_missing_file_exits_non_zero(tmp_path, capsys):
    strip = strip_gds(tmp_path / "strip.gds")
    code = program_loop.main(["--sldrv", str(tmp_path / "none.gds"), "--core", str(strip)])
    assert code == 1
    assert "no such GDS file" in capsys.readouterr().err


def test_missing_layer_exits_non_zero(tmp_path, capsys):
    strip = strip_gds(tmp_path / "strip.gds")
    assert program_loop.main(["--sldrv", str(strip), "--core", str(strip)]) == 1
    assert "layer Cont (6, 0) is missing" in capsys.readouterr().err
