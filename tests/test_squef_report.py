"""Tests of the main job summary"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import squef_report  # noqa: E402


def test_pulse_mean_and_peak():
    time = [index * 1e-9 for index in range(31)]
    current = [2e-3 if 10 <= index <= 20 else 0.0 for index in range(31)]
    current[15] = 3e-3
    found = squef_report.pulses({"time": time, "@b.xdut.xarray.xf_r1c5.bstate[i]": current})
    assert len(found) == 1
    pulse = found[0]
    assert pulse["cell"] == "r1c5"
    assert pulse["start"] == pytest.approx(10.0)
    assert pulse["stop"] == pytest.approx(20.0)
    assert pulse["peak"] == pytest.approx(3.0)
    assert pulse["mean"] == pytest.approx(2.1)


def test_negative_current_counts_by_magnitude():
    time = [index * 1e-9 for index in range(11)]
    current = [-4e-3 if 2 <= index <= 8 else 0.0 for index in range(11)]
    pulse = squef_report.pulses({"time": time, "@b.xdut.xarray.xf_r1c0.bstate[i]": current})[0]
    assert pulse["mean"] == pytest.approx(4.0)


def test_fuse_never_programmed():
    time = [0.0, 1e-9]
    found = squef_report.pulses({"time": time, "@b.xdut.xarray.xf_r2c3.bstate[i]": [0.0, 1e-6]})
    assert found == [{"cell": "r2c3", "start": None}]


def test_no_fuse_current_fails():
    with pytest.raises(squef_report.ReportError):
        squef_report.pulses({"time": [0.0, 1e-9], "v(dout0)": [0.0, 1.2]})


def test_corner_from_first_line(tmp_path):
    (tmp_path / "run.sp").write_text("* function_tt at tt, 3.3 V, 27 C\n.end\n")
    assert squef_report.corner_of(tmp_path) == "tt, 3.3 V, 27 C"


def test_garbled_first_line_fails(tmp_path):
    (tmp_path / "run.sp").write_text("SQUEF whole-macro sequence\n")
    with pytest.raises(squef_report.ReportError):
        squef_report.corner_of(tmp_path)


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(squef_report.ReportError):
        squef_report.run_folder(tmp_path / "absent")


def test_two_corners_fail(tmp_path):
    for point in ("tt", "ss"):
        folder = tmp_path / "spec" / "function" / point
        folder.mkdir(parents=True)
        (folder / "waves.txt").write_text("time\n")
    with pytest.raises(squef_report.ReportError):
        squef_report.run_folder(tmp_path)


def test_one_corner_of_two_rows(tmp_path):
    for row in ("function", "function_tt"):
        folder = tmp_path / "spec" / row / "tt"
        folder.mkdir(parents=True)
        (folder / "waves.txt").write_text("time\n")
    assert squef_report.run_folder(tmp_path).name == "tt"
