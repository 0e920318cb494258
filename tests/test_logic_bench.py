"""Tests of the logic bench's readers and of the read-path model"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from logic_bench import BenchError, compile_test, judge, reset_unknown, totals  # noqa: E402

GOOD_LOG = """Sequencer reset, PGM_CYCLES 10
assert RSTn 5 ns into PULSE
outputs unknown after reset: 0
147 passed, 0 failed
"""

FAILED_LOG = """PD across a reset, PGM_CYCLES 10
  FAIL at 2871 ns: PD loaded from row 0 before the pulse (PD 04, want 1c)
  FAIL at 2991 ns: PFb passes on row 0 (DOUT 1c)
35 passed, 2 failed
"""


def test_totals_reads_a_good_log():
    assert totals(GOOD_LOG) == 0
    assert totals(FAILED_LOG) == 2


def test_totals_rejects_a_log_without_the_line():
    with pytest.raises(BenchError):
        totals("Sequencer timing, PGM_CYCLES 10\nread in four clocks\n")
    with pytest.raises(BenchError):
        totals("")


def test_totals_rejects_a_garbled_or_repeated_line():
    for text in ("86 passed, 0x failed\n", "86 passed, -1 failed\n", "86 passed 0 failed\n",
                 "86 passed, 0 failed\n86 passed, 0 failed\n"):
        with pytest.raises(BenchError):
            totals(text)


def test_reset_unknown_reads_its_count():
    assert reset_unknown(GOOD_LOG) == 0
    assert reset_unknown("outputs unknown after reset: 3\n12 passed, 0 failed\n") == 3


def test_reset_unknown_rejects_missing_garbled_or_repeated():
    for text in ("147 passed, 0 failed\n", "outputs unknown after reset: x\n",
                 "outputs unknown after reset: 1.5\n",
                 "outputs unknown after reset: 0\noutputs unknown after reset: 1\n"):
        with pytest.raises(BenchError):
            reset_unknown(text)


def test_judge_counts_failures_and_rejects_a_crash():
    assert judge("tb_pd_reset", 0, FAILED_LOG, "") == 2
    assert judge("tb_reset", 0, GOOD_LOG, "") == 0
    with pytest.raises(BenchError):
        judge("tb_reset", 1, GOOD_LOG, "")
    with pytest.raises(BenchError):
        judge("tb_reset", 0, GOOD_LOG, "VVP ERROR: operand width mismatch\n")
    with pytest.raises(BenchError):
        judge("tb_reset", 0, "FATAL: tb_reset.sv:12: stop\n" + GOOD_LOG, "")


def test_compile_failure_is_an_error_and_leaves_no_image(tmp_path):
    (tmp_path / "tb_broken.sv").write_text("module tb_broken #(parameter int PGM_CYCLES = 1); initial begin\n")
    with pytest.raises(BenchError):
        compile_test("tb_broken", 10, tmp_path, sources=[], include=tmp_path)
    assert not list(tmp_path.glob("*.vvp*"))


def test_model_known_answers(tmp_path):
    image = tmp_path / "tb_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "squef_read.sv"),
                    str(ROOT / "tests" / "logic" / "tb_model.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert judge("tb_model", result.returncode, result.stdout, result.stderr) == 0


def test_model_thresholds_follow_parameters(tmp_path):
    # 2.7 V with a 30 mV offset: r = 2/12 + 0.03/2.7, 8 kOhm x r / (1 - r) - 100 Ohm
    probe = tmp_path / "probe.sv"
    probe.write_text('module probe; initial #1 $display("%.3f %.3f", squef_read.read_threshold_ohm(), '
                     'squef_read.verify_threshold_ohm()); endmodule\n')
    image = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "squef_read", "-s", "probe", "-P", "squef_read.VDD_V=2.7",
                    "-P", "squef_read.OFFSET_V=0.03", "-o", str(image), str(ROOT / "model" / "squef_read.sv"),
                    str(probe)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60, check=True)
    read_ohm, verify_ohm = map(float, result.stdout.split()[:2])
    assert read_ohm == pytest.approx(8000 * 0.177778 / 0.822222 - 100, abs=0.1)
    assert verify_ohm == pytest.approx(8000 * 0.427778 / 0.572222 - 100, abs=0.1)
