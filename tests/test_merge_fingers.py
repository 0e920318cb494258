"""Tests of the finger merge of an extraction"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

NETLIST = """* drv, extracted by Magic
.subckt drv A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=2.0p ps=10.5u w=10u l=0.4u pre_layout=0
X1 VDD A Y VDD sg13_hv_pmos ad=1.0p pd=5.0u as=3.0p ps=7.0u w=10u l=0.4u pre_layout=0
X2 Y A VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.45u pre_layout=0
X3 Y A VSS VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X4 Y A VSS VSS sg13_hv_nmos ad=0.5p pd=3u
+ as=0.5p ps=3u w=1u l=0.45u pre_layout=0
Cw0 A Y 1.5e-15
Rfloat0 n1 0 1e15
.ends drv
"""


def parse(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_fingers_sharing_four_nets_and_sizes_merge():
    text, before, after = merge_fingers.merge(NETLIST)
    assert (before, after) == (5, 4)
    pmos = [parse(line) for line in text.splitlines() if "sg13_hv_pmos" in line]
    assert len(pmos) == 1
    nodes, params = pmos[0]
    assert nodes == ["X0", "Y", "A", "VDD", "VDD", "sg13_hv_pmos"]
    assert params["w"] == "20u" and params["ng"] == "2" and params["l"] == "0.4u"
    # X1 is drawn the other way round: its source area adds to the drain of X0 and so on
    assert params["ad"] == "4.9p" and params["as"] == "3p"
    assert params["pd"] == "17.38u" and params["ps"] == "15.5u"


def test_other_lengths_widths_and_elements_stay():
    text, _, _ = merge_fingers.merge(NETLIST)
    lines = text.splitlines()
    assert sum("sg13_hv_nmos" in line for line in lines) == 3
    assert "Cw0 A Y 1.5e-15" in lines and "Rfloat0 n1 0 1e15" in lines
    assert lines[-1] == ".ends drv"


def test_bad_input_is_refused(tmp_path):
    with pytest.raises(merge_fingers.Bad, match="no .ends"):
        merge_fingers.merge(".subckt a X\nX0 X X X X sg13_hv_nmos w=1u l=1u as=1p ad=1p ps=1u pd=1u\n")
    with pytest.raises(merge_fingers.Bad, match="has no as"):
        merge_fingers.merge(".subckt a X\nX0 X X X X sg13_hv_nmos w=1u l=1u\n.ends a\n")
    with pytest.raises(merge_fingers.Bad, match="not a number"):
        merge_fingers.merge(".subckt a X\nX0 X X X X sg13_hv_nmos w=wide l=1u as=1p ad=1p ps=1u pd=1u\n.ends a\n")
    with pytest.raises(merge_fingers.Bad, match="no such file"):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_output_is_written_whole(tmp_path):
    source, target = tmp_path / "drv.spice", tmp_path / "out" / "drv.spice"
    source.write_text(NETLIST)
    merge_fingers.main(["merge_fingers.py", str(source), str(target)])
    assert target.read_text().startswith("* written by scripts/merge_fingers.py")
    assert not list(target.parent.glob("*.partial"))
