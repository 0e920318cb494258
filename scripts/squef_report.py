#!/usr/bin/env python3
"""Main job summary"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import squef_check  # noqa: E402

FUSE = re.compile(r"xf_r(\d)c(\d)\.bstate\[i\]$", re.I)
HEADER = re.compile(r"^\*\s*\S+\s+at\s+(.+)$")


class ReportError(Exception):
    pass


def run_folder(out):
    """The one macro run under a `signoff sim` output folder."""
    out = Path(out)
    if not out.is_dir():
        raise ReportError(f"{out}: no such folder; run the macro bench first")
    found = sorted({path.parent for path in out.glob("spec/*/*/waves.txt")})
    if not found:
        raise ReportError(f"{out}: no run folder with waves.txt under spec/")
    if len({path.name for path in found}) != 1:
        raise ReportError(f"{out}: {len(found)} runs at different points, expected one corner")
    return found[0]


def corner_of(folder):
    """The deck's first line, as signoff writes it: '* NAME at CORNER, VDD, TEMP'."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ReportError(f"{folder}: no run.sp")
    first = deck.read_text(errors="replace").splitlines()[0]
    match = HEADER.match(first)
    if not match:
        raise ReportError(f"{deck}: first line '{first}' does not name the corner")
    return match[1]


def pulses(waves):
    """Each fuse that carried over 1 mA: the cell, when its current stood above half its peak (in ns),
    and its mean over that span and its peak (in mA). The current falls below half once it blows."""
    time, found = waves["time"], []
    for name, values in waves.items():
        match = FUSE.search(name)
        if not match:
            continue
        cell = f"r{match[1]}c{match[2]}"
        peak = max(abs(value) for value in values)
        if peak <= 1e-3:
            found.append({"cell": cell, "start": None})
            continue
        inside = [index for index, value in enumerate(values) if abs(value) > peak / 2]
        start, stop = inside[0], inside[-1]
        span = time[stop] - time[start]
        # Trapezoid mean over the pulse
        charge = sum((time[index + 1] - time[index]) * (abs(values[index]) + abs(values[index + 1])) / 2
                     for index in range(start, stop))
        found.append({"cell": cell, "start": time[start] * 1e9, "stop": time[stop] * 1e9,
                      "mean": charge / span * 1e3 if span > 0 else abs(values[start]) * 1e3,
                      "peak": max(abs(value) for value in values[start:stop + 1]) * 1e3})
    if not found:
        raise ReportError("the waveforms hold no fuse current")
    return found


def summary(out):
    folder = run_folder(out)
    waves = squef_check.read_waves(folder / "waves.txt")
    expectations = squef_check.read_expectations(folder / "run.log")
    level = squef_check.logic_level(waves)
    done = squef_check.operations(waves)
    reads = [one for one in done if not one["verify"]]
    verifies = [one for one in done if one["verify"]]
    wanted_dout = [value for kind, value in expectations if kind == "dout"]
    wanted_pfb = [value for kind, value in expectations if kind == "pfb"]
    if len(reads) != len(wanted_dout) or len(verifies) != len(wanted_pfb):
        raise ReportError(f"the run made {len(reads)} reads and {len(verifies)} verifies, "
                          f"the deck expects {len(wanted_dout)} and {len(wanted_pfb)}")

    programmed = pulses(waves)
    word = 0
    events = []
    for pulse in programmed:
        if pulse["start"] is None:
            events.append((0.0, f"fuse {pulse['cell']}: never above 1 mA, not programmed"))
            continue
        word |= 1 << int(pulse["cell"][-1])
        events.append((pulse["start"], f"program {pulse['cell']}: {pulse['mean']:.2f} mA mean, {pulse['peak']:.2f} mA peak, "
                                       f"above half its peak from {pulse['start']:.0f} to {pulse['stop']:.0f} ns"))

    # Verdicts and reads in time order, each against what the deck expects
    errors = 0
    pfb = squef_check.column(waves, "pfb")
    for one, expected in zip(verifies, wanted_pfb):
        verdict = int(squef_check.value_at(waves["time"], pfb, one["sample"]) > level)
        errors += verdict != expected
        events.append((one["rise"] * 1e9, f"verify at {one['rise'] * 1e9:.0f} ns: PFb = {verdict} "
                                          f"({'pass' if verdict else 'fail'}), expected {expected}"))
    for one, expected in zip(reads, wanted_dout):
        value = squef_check.bus_value(waves, "dout", one["sample"], level)
        errors += bin(value ^ expected).count("1")
        events.append((one["rise"] * 1e9, f"read at {one['rise'] * 1e9:.0f} ns: DOUT = 0x{value:02X}, "
                                          f"expected 0x{expected:02X}"))

    rows = sorted({pulse["cell"][1] for pulse in programmed})
    lines = [f"SQUEF main job at {corner_of(folder)}",
             f"  row {', '.join(rows)} programmed with 0x{word:02X} at 3.6 V"]
    lines += [f"  {text}" for _, text in sorted(events, key=lambda event: event[0])]
    lines.append(f"  errors = {errors}")
    lines.append(f"  waveforms: {folder / 'waves.txt'} (deck and log beside them)")
    return lines, errors


def main(arguments=None):
    parser = argparse.ArgumentParser(description="What the main job programmed, verified and read")
    parser.add_argument("out", help="the output folder of `signoff sim ... macro`")
    options = parser.parse_args(arguments)
    try:
        lines, errors = summary(options.out)
    except (ReportError, squef_check.BenchError) as error:
        print(f"squef_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
