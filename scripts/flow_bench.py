#!/usr/bin/env python3
# Sequencer flow bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ["rtl/squef_seq.sv", "flow/run.sh", "flow/config.mk", "flow/constraint.sdc",
          "flow/make_tracks.tcl", "flow/fastroute.tcl"]
STAGE = "ihp-sg13g2/squef_seq/base"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
DERATE = (0.95, 1.05)

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")

TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class BenchError(Exception):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such report")
    return path.read_text(errors="replace")


def number(text, where):
    if not NUMBER.fullmatch(text):
        raise BenchError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not finite")
    return value


def route_violations(text, where="route log"):
    """The detailed router's count after its last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise BenchError(f"{where}: no 'Number of violations' line")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise BenchError(f"{where}: violation count '{counts[-1]}' is not a whole number")
    return int(counts[-1])


def worst_slacks(text, where="timing report"):
    """Setup (max) and hold (min) worst slack in ns from report_worst_slack."""
    found = {}
    for side, value in SLACK.findall(text):
        if side in found:
            raise BenchError(f"{where}: worst slack {side} is reported twice")
        found[side] = number(value, f"{where}: worst slack {side}")
    for side in ("max", "min"):
        if side not in found:
            raise BenchError(f"{where}: no 'worst slack {side}' line")
    return found["max"], found["min"]


def worst(values):
    values = list(values)
    if not values:
        raise BenchError("no slack to take the worst of")
    return min(values)


def flow_is_current(output):
    final = output / "results" / STAGE / "6_final.odb"
    if not final.is_file():
        return False
    newest = max((ROOT / name).stat().st_mtime for name in INPUTS)
    return final.stat().st_mtime > newest


def run_flow(output):
    environment = dict(os.environ, FLOW_OUTPUT=str(output))
    done = subprocess.run(["bash", str(ROOT / "flow/run.sh")], cwd=ROOT, env=environment)
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh failed with exit code {done.returncode}")


def time_corner(corner, output, work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY.format(CORNERS[corner])
    results = output / "results" / STAGE
    needed = {"liberty": liberty, "odb": results / "6_final.odb", "spef": results / "6_final.spef",
              "sdc": ROOT / "flow/constraint.sdc"}
    for path in needed.values():
        if not path.is_file():
            raise BenchError(f"{path}: missing")

    # Write and run one session a corner
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    script.write_text(TIMING_SCRIPT.format(early=DERATE[0], late=DERATE[1], **needed))
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                              cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = read_report(log)
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"openroad failed at the {corner} corner; see {log}")
    return worst_slacks(text, str(log))


def main():
    parser = argparse.ArgumentParser(description="Route the sequencer with the stock flow and time it at slow and fast.")
    parser.add_argument("--output", type=Path, default=ROOT / "build/flow", help="the flow's work folder")
    parser.add_argument("--rerun", action="store_true", help="run the flow even if its results are current")
    arguments = parser.parse_args()
    output = arguments.output.resolve()
    work = Path(os.environ.get("SIGNOFF_DIR", output / "timing")).resolve()

    try:
        # Route unless the last run is current
        if arguments.rerun or not flow_is_current(output):
            run_flow(output)
        else:
            print(f"flow: reusing {output}, newer than its inputs", flush=True)
        violations = route_violations(read_report(output / "logs" / STAGE / "5_2_route.log"))
        print(f"flow: detailed routing left {violations} violations", flush=True)

        # Time each corner alone
        work.mkdir(parents=True, exist_ok=True)
        setup, hold = [], []
        for corner in CORNERS:
            corner_setup, corner_hold = time_corner(corner, output, work)
            print(f"flow: {corner} corner, setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns",
                  flush=True)
            setup.append(corner_setup)
            hold.append(corner_hold)
    except BenchError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
