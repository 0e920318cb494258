"""Tests of the check of space beside wide metal lines"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wide_space  # noqa: E402

db = wide_space.db


def draw(path, boxes, layer=(10, 0)):
    """A one-cell GDS with the boxes (x1, y1, x2, y2 in um) on one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    index = layout.layer(*layer)
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def found(path):
    """The pairs found on each rule of the file, by rule name."""
    layout, cell = wide_space.top_cell(path)
    return {name: len(wide_space.violations(layout, cell, layer, space, width, run))
            for name, layer, space, width, run in wide_space.rules()}


def test_two_wide_lines_too_close_are_found(tmp_path):
    # Two 0.6 um lines 0.23 um apart over 10 um: the case the kit's deck passes
    counts = found(draw(tmp_path / "a.gds", [(0, 0, 0.6, 10), (0.83, 0, 1.43, 10)]))
    assert counts["M2.e"] == 1
    assert sum(counts.values()) == 1


def test_two_wide_lines_at_the_space_pass(tmp_path):
    assert sum(found(draw(tmp_path / "a.gds", [(0, 0, 0.6, 10), (0.84, 0, 1.44, 10)])).values()) == 0


def test_a_wide_line_beside_a_narrow_one_is_found(tmp_path):
    assert found(draw(tmp_path / "a.gds", [(0, 0, 0.6, 10), (0.83, 0, 1.13, 10)]))["M2.e"] == 1


def test_narrow_lines_are_left_to_the_plain_space_rule(tmp_path):
    # 0.39 um is not wider than 0.39 um
    assert sum(found(draw(tmp_path / "a.gds", [(0, 0, 0.39, 10), (0.61, 0, 1.0, 10)])).values()) == 0


def test_a_run_of_the_rule_length_passes_and_a_longer_one_is_found(tmp_path):
    assert found(draw(tmp_path / "a.gds", [(0, 0, 0.6, 1.0), (0.83, 0, 1.43, 1.0)]))["M2.e"] == 0
    assert found(draw(tmp_path / "b.gds", [(0, 0, 0.6, 1.2), (0.83, 0, 1.43, 1.2)]))["M2.e"] == 1


def test_interleaved_combs_are_found_gap_by_gap(tmp_path):
    # Strips tied alternately to a bus below and a bus above, as in a finger array
    boxes = [(-1, -9, 5, -5), (-1, 15, 5, 19)]
    for index in range(5):
        x = index * 0.83
        boxes.append((x, -5, x + 0.6, 10) if index % 2 == 0 else (x, 0, x + 0.6, 15))
    assert found(draw(tmp_path / "a.gds", boxes))["M2.e"] == 4


def test_metal1_and_the_ten_micron_rule(tmp_path):
    assert found(draw(tmp_path / "a.gds", [(0, 0, 0.4, 5), (0.61, 0, 1.0, 5)], (8, 0)))["M1.e"] == 1
    counts = found(draw(tmp_path / "b.gds", [(0, 0, 11, 12), (11.5, 0, 22.5, 12)], (50, 0)))
    assert counts["M4.f"] == 1 and counts["M4.e"] == 0


def test_main_exits_1_on_a_pair_and_0_on_none(tmp_path, capsys):
    bad = draw(tmp_path / "bad.gds", [(0, 0, 0.6, 10), (0.83, 0, 1.43, 10)], (30, 0))
    good = draw(tmp_path / "good.gds", [(0, 0, 0.6, 10), (0.85, 0, 1.45, 10)], (30, 0))
    assert wide_space.main([good]) == 0
    assert wide_space.main([good, bad]) == 1
    assert "t M3.e: 1 of space under 0.24 um" in capsys.readouterr().out


def test_bad_input_is_an_error(tmp_path, capsys):
    assert wide_space.main([]) == 2
    assert wide_space.main([str(tmp_path / "none.gds")]) == 2
    assert "no such file" in capsys.readouterr().err
    junk = tmp_path / "junk.gds"
    junk.write_text("not a layout\n")
    assert wide_space.main([str(junk)]) == 2
    assert "not a layout" in capsys.readouterr().err


def test_a_missing_rule_table_is_an_error(tmp_path, monkeypatch, capsys):
    good = draw(tmp_path / "good.gds", [(0, 0, 0.6, 10)])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert wide_space.main([good]) == 2
    assert "can't read the kit's rule table" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert wide_space.main([good]) == 2
    with pytest.raises(wide_space.Bad):
        wide_space.rules()
