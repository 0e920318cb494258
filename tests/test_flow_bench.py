# Flow bench report parsing

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_bench  # noqa: E402

TIMING = """\
Startpoint: DQ[0] (input port clocked by CLK)
Endpoint: PD[0]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by CLK)
Path Group: CLK
Path Type: max
            9.4760   slack (MET)

worst slack max 3.7410
worst slack min 0.1041
"""

ROUTE = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 86.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_timing_report_gives_setup_and_hold():
    assert flow_bench.worst_slacks(TIMING) == (3.741, 0.1041)


def test_negative_slack_is_kept():
    text = TIMING.replace("worst slack min 0.1041", "worst slack min -0.2500")
    assert flow_bench.worst_slacks(text) == (3.741, -0.25)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="no such report"):
        flow_bench.read_report(tmp_path / "timing_slow.log")


def test_report_without_hold_line_fails():
    text = TIMING.replace("worst slack min 0.1041\n", "")
    with pytest.raises(flow_bench.BenchError, match="no 'worst slack min' line"):
        flow_bench.worst_slacks(text)


@pytest.mark.parametrize("garbled", ["3.7.4", "INF", "nan", "3,741", "--"])
def test_garbled_slack_fails(garbled):
    text = TIMING.replace("worst slack max 3.7410", f"worst slack max {garbled}")
    with pytest.raises(flow_bench.BenchError, match="worst slack max"):
        flow_bench.worst_slacks(text)


def test_repeated_slack_line_fails():
    with pytest.raises(flow_bench.BenchError, match="twice"):
        flow_bench.worst_slacks(TIMING + "worst slack max 5.0\n")


def test_route_count_is_the_last_iteration():
    assert flow_bench.route_violations(ROUTE) == 0
    assert flow_bench.route_violations(ROUTE.replace("= 0.", "= 3.")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(flow_bench.BenchError, match="no 'Number of violations' line"):
        flow_bench.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_garbled_route_count_fails():
    with pytest.raises(flow_bench.BenchError, match="not a whole number"):
        flow_bench.route_violations(ROUTE.replace("= 0.", "= O."))


@pytest.mark.parametrize("values", [(0.25, -0.10), (-0.10, 0.25)])
def test_worst_is_the_least_in_either_order(values):
    assert flow_bench.worst(values) == -0.10


def test_worst_of_nothing_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst([])
