"""Tests of the sequencer test runner's readers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from run import RunError, reset_unknown, totals  # noqa: E402


def test_totals_reads_failed_count():
    assert totals("read in five clocks\n56 passed, 0 failed\n") == 0
    assert totals("  FAIL at 411 ns: PD\n13 passed, 8 failed\n") == 8


def test_totals_rejects_missing_line():
    with pytest.raises(RunError):
        totals("read in five clocks\n")
    with pytest.raises(RunError):
        totals("")


def test_totals_rejects_garbled_or_early_line():
    with pytest.raises(RunError):
        totals("56 passed 0 failed\n")
    with pytest.raises(RunError):
        totals("56 passed, 0 failed\nFATAL: tb_timing.sv\n")


def test_reset_unknown_reads_one_count():
    assert reset_unknown("release RSTn\nreset_unknown = 3\n21 passed, 0 failed\n") == 3


def test_reset_unknown_rejects_missing_or_repeated():
    with pytest.raises(RunError):
        reset_unknown("21 passed, 0 failed\n")
    with pytest.raises(RunError):
        reset_unknown("reset_unknown = 0\nreset_unknown = 1\n")
    with pytest.raises(RunError):
        reset_unknown("reset_unknown = x\n")
