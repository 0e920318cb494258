#!/usr/bin/env python3
"""Sequencer tests in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "rtl"
SOURCES = [ROOT / "rtl" / "squef_seq.sv", HERE / "squef_macro_stub.sv"]
TESTS = [("tb_pd_reset", 10), ("tb_pd_verify", 10), ("tb_reset", 10), ("tb_timing", 10), ("tb_timing", 1000)]
TOTALS = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^reset_unknown = (\d+)$")
CELLS = re.compile(r"^\s+(\d+) cells$", re.M)


class RunError(Exception):
    pass


def totals(text):
    """The failed count of a test's last line, which must be its totals."""
    lines = text.strip().splitlines()
    match = TOTALS.match(lines[-1].strip()) if lines else None
    if not match:
        raise RunError("the test did not end with its totals line")
    return int(match[2])


def reset_unknown(text):
    found = [int(match[1]) for line in text.splitlines() if (match := UNKNOWN.match(line.strip()))]
    if len(found) != 1:
        raise RunError(f"the reset test printed reset_unknown {len(found)} times")
    return found[0]


def simulate(name, cycles, work):
    image = work / f"{name}_{cycles}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(HERE), "-P", f"{name}.PGM_CYCLES={cycles}",
                               "-o", str(image), *map(str, SOURCES), str(HERE / f"{name}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"iverilog failed on {name}:\n{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    print(result.stdout, end="", flush=True)
    failed = totals(result.stdout)
    if (result.returncode != 0) != (failed != 0):
        raise RunError(f"{name} exited with {result.returncode} after {failed} failed checks")
    return failed, result.stdout


def synthesise():
    result = subprocess.run(["yosys", "-q", "-s", str(HERE / "synth.ys")], cwd=ROOT, capture_output=True, text=True)
    cells = CELLS.findall(result.stdout)
    if result.returncode != 0 or not cells:
        print(result.stdout + result.stderr, end="")
        print("yosys: synthesis failed or found a latch", flush=True)
        return 1
    print(f"yosys: {cells[-1]} cells, no latch", flush=True)
    return 0


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "rtl"))
    work.mkdir(parents=True, exist_ok=True)
    failures, unknown = 0, None
    try:
        for name, cycles in TESTS:
            print(f"== {name}, PGM_CYCLES {cycles}", flush=True)
            failed, text = simulate(name, cycles, work)
            failures += failed
            if name == "tb_reset":
                unknown = reset_unknown(text)
        print("== synthesis", flush=True)
        failures += synthesise()
    except (RunError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
