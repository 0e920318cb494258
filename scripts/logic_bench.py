#!/usr/bin/env python3
"""Sequencer bench around the read-path model, in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
SOURCES = [ROOT / "rtl" / "squef_seq.sv", ROOT / "model" / "squef_read.sv"]
RUNS = [("tb_timing", 10), ("tb_timing", 1000), ("tb_pd_reset", 10), ("tb_pd_verify", 10), ("tb_reset", 10)]
RESET_TEST = "tb_reset"

# Each testbench bounds itself in simulated time, so this only catches a simulator that hangs.
WALL_LIMIT_S = 600

TOTALS = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^outputs unknown after reset: (\d+)$")
UNKNOWN_START = "outputs unknown after reset"


class BenchError(Exception):
    pass


def totals(text):
    """The failed count of a testbench log, which must print its totals line exactly once."""
    found = [match for line in text.splitlines() if (match := TOTALS.match(line.strip()))]
    if len(found) != 1:
        raise BenchError(f"the testbench printed its totals line {len(found)} times")
    return int(found[0][2])


def reset_unknown(text):
    """The count of outputs left unknown, printed exactly once by the reset test."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(UNKNOWN_START)]
    if len(lines) != 1:
        raise BenchError(f"the reset test printed its unknown count {len(lines)} times")
    match = UNKNOWN.match(lines[0])
    if not match:
        raise BenchError(f"unreadable unknown count: {lines[0]!r}")
    return int(match[1])


def judge(name, returncode, stdout, stderr):
    """The failed count of one run; an exit code, a fatal stop or a simulator message is an error."""
    if returncode != 0:
        raise BenchError(f"{name} exited with {returncode}")
    if stderr.strip():
        raise BenchError(f"{name} wrote to stderr:\n{stderr.strip()}")
    if any(line.startswith(("FATAL", "VVP ERROR")) for line in stdout.splitlines()):
        raise BenchError(f"{name} stopped on a fatal error")
    return totals(stdout)


def compile_test(name, cycles, work, sources=SOURCES, include=TESTS):
    """Compile one testbench; the image is renamed into place only once iverilog succeeds."""
    image = work / f"{name}_{cycles}.vvp"
    partial = image.with_suffix(".vvp.part")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(include),
                               "-P", f"{name}.PGM_CYCLES={cycles}", "-o", str(partial),
                               *map(str, sources), str(include / f"{name}.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        partial.unlink(missing_ok=True)
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stderr}")
    partial.replace(image)
    return image


def simulate(name, image):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=WALL_LIMIT_S)
    print(result.stdout, end="", flush=True)
    return judge(name, result.returncode, result.stdout, result.stderr), result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    failures, unknown = 0, None
    try:
        for name, cycles in RUNS:
            print(f"== {name}, PGM_CYCLES {cycles}", flush=True)
            failed, text = simulate(name, compile_test(name, cycles, work))
            failures += failed
            if name == RESET_TEST:
                unknown = reset_unknown(text)
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if unknown is None:
        print("error: the reset test did not run", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
