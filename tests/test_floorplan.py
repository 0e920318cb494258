"""Tests of the macro floorplan"""

import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import floorplan  # noqa: E402


def square_blocks(side):
    return {name: floorplan.Block(name, side, side, "made up") for name in floorplan.BLOCKS}


def draw_box(path, name, width, height):
    layout = floorplan.db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(floorplan.db.DBox(0, 0, width, height))
    layout.write(str(path))


@pytest.fixture
def folders(tmp_path, monkeypatch):
    gds = tmp_path / "gds"
    gds.mkdir()
    monkeypatch.setattr(floorplan, "GDS_DIR", str(gds))
    monkeypatch.setattr(floorplan, "FLOW_DIR", str(tmp_path / "flow"))
    monkeypatch.setattr(floorplan, "OUTPUT", str(tmp_path / "out" / "floorplan.gds"))
    monkeypatch.setattr(floorplan, "PNG", str(tmp_path / "out" / "floorplan.png"))
    return tmp_path


def test_bounding_box_and_block_areas():
    print("checking the area arithmetic on three boxes")
    placed = [("a", 0, 0, 10, 20), ("b", 10, 0, 20, 5), ("b", -5, -5, 10, 10)]
    assert floorplan.bounding(placed) == (-5, -5, 30, 20)
    assert floorplan.summarise(placed) == {"a": (1, 200, 200), "b": (2, 100, 200)}


def test_placement_of_equal_squares():
    print("placing 10 um squares with 2 um gaps")
    blocks = square_blocks(10.0)
    sequencer = floorplan.Block("squef_seq", 10.0, 10.0, "made up")
    placed = floorplan.place(blocks, sequencer)

    # Columns and SL drivers reach x = 94 and no shifter fits beside a driver. The row drivers end
    # at y = 100, the detector and the sequencer start at x = -24 and -36, and the 38 shifters take
    # six rows of seven to the right of the compare, from y = 102 to 172.
    assert floorplan.bounding(placed) == (-36.0, 0.0, 94.0, 172.0)
    counts = {name: count for name, (count, _, _) in floorplan.summarise(placed).items()}
    assert counts == {"squef_core": 1, "squef_col": 7, "squef_sldrv": 8, "squef_rowdrv": 4, "squef_ls": 38,
                      "squef_seq": 1, "squef_cmp": 1, "squef_por": 1}


def test_shifters_beside_the_sl_drivers():
    print("placing columns wide enough for two shifters beside each SL driver")
    blocks = square_blocks(10.0)
    blocks["squef_core"] = floorplan.Block("squef_core", 40.0, 50.0, "made up")
    blocks["squef_col"] = floorplan.Block("squef_col", 40.0, 50.0, "made up")
    blocks["squef_sldrv"] = floorplan.Block("squef_sldrv", 20.0, 30.0, "made up")
    blocks["squef_por"] = floorplan.Block("squef_por", 30.0, 8.0, "made up")
    sequencer = floorplan.Block("squef_seq", 10.0, 10.0, "made up")
    placed = floorplan.place(blocks, sequencer)

    beside = [(x, y) for name, x, y, _, _ in placed if name == "squef_ls" and y < 30]
    assert len(beside) == 16
    assert sorted(beside)[:3] == [(22.0, 0.0), (22.0, 12.0), (64.0, 0.0)]
    assert [entry for entry in placed if entry[0] == "squef_por"] == [("squef_por", -22.0, 0.0, 8.0, 30.0)]
    assert sum(1 for entry in placed if entry[0] == "squef_ls") == 38


def test_drawn_and_missing_blocks(folders, capsys):
    print("reading one made-up GDS, the rest missing")
    draw_box(folders / "gds" / "squef_cmp.gds", "squef_cmp", 20.0, 5.0)
    draw_box(folders / "gds" / "squef_por.gds", "squef_por", 30.0, 8.0)
    assert floorplan.main() == 0
    out = capsys.readouterr().out
    assert "squef_col: no GDS, placing an outline of 150.0 x 107.5 um (estimate)" in out
    assert "squef_cmp: no GDS" not in out
    assert re.search(r"^squef_cmp +1 +20\.0 x +5\.0 +100 +100  drawn", out, re.M)
    assert "squef_seq: 130.1 x 130.1 um, estimate" in out
    assert "0.0213 mm2" in out
    assert (folders / "out" / "floorplan.gds").is_file()

    # The detector stands upright, 8 um wide, beside the row drivers
    layout = floorplan.db.Layout()
    layout.read(str(folders / "out" / "floorplan.gds"))
    detector = [inst.dbbox() for inst in layout.top_cell().each_inst() if inst.cell.name == "squef_por"]
    assert len(detector) == 1
    assert (detector[0].width(), detector[0].height()) == (8.0, 30.0)
    assert detector[0].right == -2.0 - 30.0 - 2.0
    assert (folders / "out" / "floorplan.png").stat().st_size < 60000


def test_garbled_gds_fails(folders, capsys):
    print("reading a garbled GDS")
    (folders / "gds" / "squef_ls.gds").write_bytes(b"not a stream file\n")
    assert floorplan.main() == 1
    err = capsys.readouterr().err
    assert "squef_ls.gds: can't be read as GDS" in err
    assert not (folders / "out" / "floorplan.gds").exists()


def test_empty_gds_fails(folders, capsys):
    print("reading a GDS whose cell holds nothing")
    layout = floorplan.db.Layout()
    layout.create_cell("squef_por")
    layout.write(str(folders / "gds" / "squef_por.gds"))
    assert floorplan.main() == 1
    assert "cell squef_por is empty" in capsys.readouterr().err


def test_sequencer_area_from_the_flow(folders):
    print("reading the flow's die area, then a garbled metrics file")
    logs = folders / "flow" / "logs" / floorplan.FLOW_STAGE
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(json.dumps({"finish__design__core__area": 6400.0,
                                                    "finish__design__die__area": 10000.0}))
    block = floorplan.sequencer_block(str(folders / "flow"))
    assert (block.width, block.height) == (100.0, 100.0)
    assert "die area" in block.source

    (logs / "6_report.json").write_text("{ not json")
    with pytest.raises(floorplan.FloorplanError, match="flow metrics can't be read"):
        floorplan.sequencer_block(str(folders / "flow"))
