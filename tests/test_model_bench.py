"""Tests of the read-path model bench's measurements"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def run_search(search, threshold):
    """Narrow a search over a step at threshold, as the columns' reads would."""
    for _ in range(model_bench.ROUNDS):
        search.narrow([int(point > threshold) for point in search.points()])
    return search


# Load and read path

def test_read_path_known_answer():
    r_load, r_path = model_bench.read_path(3.3, 0.55, 0.33, 1600.0)
    assert r_load == pytest.approx(2.75 / 0.33e-3, rel=1e-9)
    assert r_path == pytest.approx(0.55 / 0.33e-3 - 1600.0, rel=1e-9)


def test_read_path_scales_with_current():
    r_load, r_path = model_bench.read_path(3.3, 0.55, 0.66, 750.0)
    assert r_load == pytest.approx(2.75 / 0.66e-3, rel=1e-9)
    assert r_path == pytest.approx(833.3333 - 750.0, rel=1e-6)


def test_read_path_rejects_reversed_current():
    with pytest.raises(BenchError, match="does not flow"):
        model_bench.read_path(3.3, 0.55, -0.33, 1600.0)


def test_read_path_rejects_bit_line_above_supply():
    with pytest.raises(BenchError, match="not between"):
        model_bench.read_path(3.3, 3.4, 0.33, 1600.0)


def test_bit_line_divider():
    assert model_bench.bit_line_v(3.3, 8000.0, 100.0, 1900.0) == pytest.approx(0.66, rel=1e-12)


def test_tap_ratio_known_answer_and_range():
    assert model_bench.tap_ratio(0.55, 3.3) == pytest.approx(1 / 6, rel=1e-12)
    with pytest.raises(BenchError):
        model_bench.tap_ratio(-0.55, 3.3)


# Threshold search

def test_search_finds_threshold():
    search = run_search(model_bench.Search("read", 500.0, 4000.0), 1523.4)
    assert search.low < 1523.4 <= search.high
    assert search.high - search.low == pytest.approx(3500.0 / 7 / 9 / 9, rel=1e-9)
    assert search.value == pytest.approx(1523.4, abs=3.5)


def test_search_keeps_sign_of_negative_offset():
    search = run_search(model_bench.Search("offset", -0.06, 0.06), -0.0042)
    assert search.value == pytest.approx(-0.0042, abs=2e-4)


def test_search_first_round_spans_range():
    search = model_bench.Search("verify", 2500.0, 12000.0)
    points = search.points()
    assert points[0] == 2500.0 and points[-1] == 12000.0 and len(points) == 8


def test_search_later_rounds_lie_inside_bracket():
    search = model_bench.Search("read", 0.0, 630.0)
    search.narrow([0, 0, 0, 1, 1, 1, 1, 1])
    assert (search.low, search.high) == (180.0, 270.0)
    assert search.points() == pytest.approx([190.0 + 10.0 * index for index in range(8)])


def test_search_bracket_at_either_end_of_later_round():
    low = model_bench.Search("read", 0.0, 630.0)
    low.narrow([0, 0, 0, 1, 1, 1, 1, 1])
    low.narrow([1] * 8)
    assert (low.low, low.high) == pytest.approx((180.0, 190.0))
    high = model_bench.Search("read", 0.0, 630.0)
    high.narrow([0, 0, 0, 1, 1, 1, 1, 1])
    high.narrow([0] * 8)
    assert (high.low, high.high) == pytest.approx((260.0, 270.0))


def test_search_rejects_no_flip():
    with pytest.raises(BenchError, match="no flip"):
        model_bench.Search("read", 500.0, 4000.0).narrow([0] * 8)
    with pytest.raises(BenchError, match="no flip"):
        model_bench.Search("read", 500.0, 4000.0).narrow([1] * 8)


def test_search_rejects_reads_that_fall():
    with pytest.raises(BenchError, match="do not rise once"):
        model_bench.Search("read", 500.0, 4000.0).narrow([0, 0, 1, 0, 1, 1, 1, 1])
    with pytest.raises(BenchError, match="do not rise once"):
        model_bench.Search("read", 500.0, 4000.0).narrow([0, 1, 1, 1, 1, 1, 1, 0])


def test_search_rejects_short_or_odd_results():
    with pytest.raises(BenchError):
        model_bench.Search("read", 500.0, 4000.0).narrow([0, 1])
    with pytest.raises(BenchError):
        model_bench.Search("read", 500.0, 4000.0).narrow([0, 0, 0, 0.5, 1, 1, 1, 1])


def test_search_without_round_has_no_value():
    with pytest.raises(BenchError):
        _ = model_bench.Search("read", 500.0, 4000.0).value


# DOUT levels

def test_decide_levels():
    assert model_bench.decide([2e-8, 1.2, 0.1, 1.08], 1.2) == [0, 1, 0, 1]


def test_decide_rejects_mid_level_and_unmeasured():
    with pytest.raises(BenchError, match="no logic level"):
        model_bench.decide([0.0, 0.6], 1.2)
    with pytest.raises(BenchError, match="no logic level"):
        model_bench.decide([-1.0], 1.2)


# Worst delay and error

def test_worst_picks_longer_in_both_orders():
    assert model_bench.worst(2.1, 3.3) == 3.3
    assert model_bench.worst(3.3, 2.1) == 3.3


def test_worst_rejects_unmeasured_delay():
    with pytest.raises(BenchError):
        model_bench.worst(-1e9, 2.0)
    with pytest.raises(BenchError):
        model_bench.worst(2.0, float("nan"))


def test_error_pct_both_signs_and_factor_of_two():
    assert model_bench.error_pct(1.6, 1.5) == pytest.approx(6.6667, rel=1e-4)
    assert model_bench.error_pct(1.4, 1.5) == pytest.approx(6.6667, rel=1e-4)
    assert model_bench.error_pct(3.0, 1.5) == pytest.approx(100.0)
    assert model_bench.error_pct(1.5, 3.0) == pytest.approx(50.0)


# Logs

GOOD_LOG = """Circuit: SQUEF model bench
level               =  2.057908e-08
read_dout0 = 2.05791E-08
read_dout1 = 1.2
vddc_v = 1.2
"""


def test_parse_values_reads_echoed_lines_only():
    assert model_bench.parse_values(GOOD_LOG) == {"read_dout0": 2.05791e-08, "read_dout1": 1.2, "vddc_v": 1.2}


def test_parse_values_rejects_garbled_number():
    with pytest.raises(BenchError, match="not a number"):
        model_bench.parse_values("read_dout0 = 1.2.3\n")


def test_parse_values_rejects_repeated_name():
    with pytest.raises(BenchError, match="twice"):
        model_bench.parse_values("vddc_v = 1.2\nvddc_v = 1.2\n")


def test_need_rejects_missing_value():
    with pytest.raises(BenchError, match="no value of read_dout7"):
        model_bench.need(model_bench.parse_values(GOOD_LOG), "read_dout7")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.75296e-08, timestep = 2.5e-22: trouble with node \"pcg\"",
    "Error: measure  riseend  when(WHEN) : out of interval",
    " meas tran level find v(dout3) at=50n failed!",
    "Error on line 12 :",
    "Warning : IC on non-existent node xcol0.xsff.qbb",
])
def test_check_log_rejects_failures(line):
    with pytest.raises(BenchError):
        model_bench.check_log(GOOD_LOG + line + "\n")


def test_check_log_passes_clean_log():
    model_bench.check_log(GOOD_LOG)


# Model harness output

MODEL_OUTPUT = """model_read_ohm = 1531.094
model_verify_ohm = 5600.190
read_below_bit = 0
read_above_bit = 1
verify_below_bit = 0
verify_above_bit = 1
"""


def test_model_output_known_answer():
    assert model_bench.model_output(MODEL_OUTPUT) == (1531.094, 5600.190)


def test_model_output_rejects_unknown_read():
    with pytest.raises(BenchError, match="not a number"):
        model_bench.model_output(MODEL_OUTPUT.replace("read_above_bit = 1", "read_above_bit = x"))


def test_model_output_rejects_swapped_reads():
    swapped = MODEL_OUTPUT.replace("verify_below_bit = 0", "verify_below_bit = 1")
    swapped = swapped.replace("verify_above_bit = 1", "verify_above_bit = 0")
    with pytest.raises(BenchError, match="either side"):
        model_bench.model_output(swapped)


def test_model_output_rejects_missing_threshold():
    with pytest.raises(BenchError, match="no value of model_verify_ohm"):
        model_bench.model_output(MODEL_OUTPUT.replace("model_verify_ohm = 5600.190\n", ""))


# Corner settings

def corner_environment(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3"}
    environment.update(changes)
    return {name: value for name, value in environment.items() if value is not None}


def test_corner_from_signoff_variables(tmp_path):
    corner = model_bench.corner_from(corner_environment(tmp_path))
    assert corner["vdd"] == 3.3 and corner["name"] == "tt" and corner["folder"] == tmp_path


def test_corner_rejects_missing_supply(tmp_path):
    with pytest.raises(BenchError, match="SIGNOFF_VDD not set"):
        model_bench.corner_from(corner_environment(tmp_path, SIGNOFF_VDD=None))


def test_corner_rejects_garbled_supply(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        model_bench.corner_from(corner_environment(tmp_path, SIGNOFF_VDD="3,3"))


def test_corner_rejects_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        model_bench.corner_from(corner_environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


# Decks

def test_spice_deck_keeps_title_first():
    deck = model_bench.spice_deck("Title line\n* body\n.end\n", ["header.spice"], {"rread0": 1500.0})
    assert deck.split("\n")[:3] == ["Title line", '.include "header.spice"', ".param rread0=1500"]
    assert deck.endswith("* body\n.end\n")


def test_spice_deck_rejects_template_without_title():
    with pytest.raises(BenchError, match="title"):
        model_bench.spice_deck("* body\n.end\n", [], {})
