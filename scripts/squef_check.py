#!/usr/bin/env python3
"""Whole-macro bench checks"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

EXPECT = re.compile(r"^\s*expect\s+(dout_start|pfb_start|dout|pfb|selected)\s+(\S+)\s*$")
FUSE = re.compile(r"xf_r(\d)c(\d)\b", re.I)


class BenchError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path}: fewer than two rows of data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{path}: header is not 'time' and distinct vector names")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not rise")
    return columns


def read_expectations(path):
    """The bench's 'expect KIND VALUE' lines, in the order that the deck echoed them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no log")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = EXPECT.match(line)
        if match:
            kind, word = match[1], match[2]
            if kind == "selected":
                if not re.fullmatch(r"r\dc\d", word):
                    raise BenchError(f"{path}: 'expect selected {word}' is not a cell such as r3c7")
                found.append((kind, word))
                continue
            try:
                found.append((kind, int(word, 0)))
            except ValueError:
                raise BenchError(f"{path}: 'expect {kind} {word}' is not a number") from None
    return found


def column(waves, name):
    if name not in waves:
        raise BenchError(f"no vector {name} among {', '.join(sorted(waves))}")
    return waves[name]


def crossings(time, values, level, edge):
    """Times at which values cross level upward (edge 'rise') or downward ('fall'), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        rising = before < level <= after
        falling = before > level >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{moment:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (moment - time[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def logic_level(waves):
    """Half the core supply, from the saved vddc node."""
    vddc = column(waves, "vddc")
    level = max(vddc) / 2
    if not 0.4 < level < 0.8:
        raise BenchError(f"vddc peaks at {2 * level:.3g} V, not a core supply")
    return level


def operations(waves):
    """Each sense operation: its SAEN edges, whether it was a verify, and when its result is read."""
    time, level = waves["time"], logic_level(waves)
    saen, vsel = column(waves, "saen"), column(waves, "vsel")
    rises, falls = crossings(time, saen, level, "rise"), crossings(time, saen, level, "fall")
    found = []
    for fall in falls:
        rise = max((moment for moment in rises if moment < fall), default=None)
        if rise is None:
            raise BenchError(f"SAEN falls at {fall * 1e9:.1f} ns without rising first")
        later = [moment for moment in rises if moment > fall]
        # Sample just before the next sense operation, so the latch must have held since SAEN fell.
        sample = later[0] - 1e-9 if later else time[-1]
        verify = value_at(time, vsel, (rise + fall) / 2) > level
        found.append({"rise": rise, "fall": fall, "sample": sample, "verify": verify})
    return found


def bus_value(waves, prefix, moment, level):
    time, word = waves["time"], 0
    for bit in range(8):
        if value_at(time, column(waves, f"{prefix}{bit}"), moment) > level:
            word |= 1 << bit
    return word


def start_value(expectations, kind):
    """The one stated start of a latch kind, or None where the deck states none."""
    found = [value for name, value in expectations if name == kind]
    if len(found) > 1:
        raise BenchError(f"the deck states {len(found)} values of {kind}, not one")
    return found[0] if found else None


def check_starts(waves, expectations, done, wanted):
    """Each latch must start where the deck says, opposite to the first verdict that it gives."""
    level, time = logic_level(waves), waves["time"]
    before = done[0]["rise"] - 1e-9 if done else time[-1]
    dout_start = start_value(expectations, "dout_start")
    if dout_start is None:
        raise BenchError("the deck states no 'expect dout_start', the SFF latches' start")
    if wanted["dout"]:
        same = ~(dout_start ^ wanted["dout"][0]) & 0xFF
        if same:
            raise BenchError(f"DOUT starts at 0x{dout_start:02X}, not opposite to the first read "
                             f"0x{wanted['dout'][0]:02X} (bits 0x{same:02X})")
    seen = bus_value(waves, "dout", before, level)
    if seen != dout_start:
        raise BenchError(f"DOUT is 0x{seen:02X} before the first sense, the deck states 0x{dout_start:02X}")
    pfb_start = start_value(expectations, "pfb_start")
    if wanted["pfb"]:
        if pfb_start is None:
            raise BenchError("the deck expects verdicts but states no 'expect pfb_start'")
        if pfb_start == wanted["pfb"][0]:
            raise BenchError(f"PFb starts at {pfb_start}, the first verdict that it must give")
        seen = int(value_at(time, column(waves, "pfb"), before) > level)
        if seen != pfb_start:
            raise BenchError(f"PFb is {seen} before the first sense, the deck states {pfb_start}")
    return dout_start


def sense_errors(waves, expectations):
    """Wrong DOUT bits after each read and wrong PFb verdicts after each verify, and the reads' times.
    Each read also carries the word expected before it: the read ahead of it, or the stated start."""
    level = logic_level(waves)
    wanted = {"dout": [value for kind, value in expectations if kind == "dout"],
              "pfb": [value for kind, value in expectations if kind == "pfb"]}
    done = operations(waves)
    reads = [one for one in done if not one["verify"]]
    verifies = [one for one in done if one["verify"]]
    if len(reads) != len(wanted["dout"]) or len(verifies) != len(wanted["pfb"]):
        raise BenchError(f"the run made {len(reads)} reads and {len(verifies)} verifies, "
                         f"the deck expects {len(wanted['dout'])} and {len(wanted['pfb'])}")
    previous = check_starts(waves, expectations, done, wanted)
    errors = 0
    for one, expected in zip(reads, wanted["dout"]):
        one["dout"] = bus_value(waves, "dout", one["sample"], level)
        one["expected"] = expected
        one["before"] = previous
        previous = expected
        errors += bin(one["dout"] ^ expected).count("1")
        print(f"read at {one['rise'] * 1e9:8.1f} ns: DOUT 0x{one['dout']:02X}, expected 0x{expected:02X}")
    for one, expected in zip(verifies, wanted["pfb"]):
        verdict = int(value_at(waves["time"], column(waves, "pfb"), one["sample"]) > level)
        errors += verdict != expected
        print(f"verify at {one['rise'] * 1e9:6.1f} ns: PFb {verdict}, expected {expected}")
    return errors, reads


def access_ns(waves, reads):
    """Worst time from RD rising to DOUT0 reaching its new level, over the reads that change DOUT0."""
    time, level = waves["time"], logic_level(waves)
    rd, dout0 = column(waves, "rd"), column(waves, "dout0")
    starts = crossings(time, rd, level, "rise")
    worst = None
    for one in reads:
        bit, previous = one["expected"] & 1, one["before"] & 1
        if bit != previous:
            start = max((moment for moment in starts if moment < one["rise"]), default=None)
            if start is None:
                raise BenchError(f"no RD edge before the read at {one['rise'] * 1e9:.1f} ns")
            edges = [moment for moment in crossings(time, dout0, level, "rise" if bit else "fall")
                     if start < moment <= one["sample"]]
            if edges:
                delay = (edges[-1] - start) * 1e9
                worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise BenchError("no read changed DOUT0, so no access time was measured")
    return worst


def fuse_currents(waves):
    """{'r0c0': [amperes], ...} from the saved currents of the fuse elements."""
    found = {}
    for name, values in waves.items():
        match = FUSE.search(name)
        if match and name != "time":
            found[f"r{match[1]}c{match[2]}"] = values
    if len(found) != 32:
        raise BenchError(f"{len(found)} fuse currents saved, not 32")
    return found


def program_currents(waves, selected, to_end=False):
    """The selected fuse's least current over the middle of its pulse, and the most in any other fuse
    while the selected word line is up (from 10% of its swing rising to 50 ns after it falls back, or
    to the end of the run with to_end)."""
    time, currents = waves["time"], fuse_currents(waves)
    rise, fall = word_line_window(waves)
    # Take the tail too, because a pulse cut short lets SL and VPGM down after the word line.
    first, last = rise, (time[-1] if to_end else fall + 50e-9)
    if last > time[-1]:
        raise BenchError(f"the run ends {(last - time[-1]) * 1e9:.1f} ns before the window after the word line falls")
    chosen = [abs(value) for value in currents[selected]]
    peak = max(chosen)
    if peak < 1e-3:
        raise BenchError(f"the selected fuse {selected} never carried 1 mA")
    high = [index for index, value in enumerate(chosen) if value > peak / 2]
    start, stop = time[high[0]], time[high[-1]]
    inner = [value for moment, value in zip(time, chosen) if start + 0.1 * (stop - start) <= moment <= stop - 0.1 * (stop - start)]
    others = max(abs(value) for cell, values in currents.items() if cell != selected
                 for moment, value in zip(time, values) if first <= moment <= last)
    return min(inner), others


def word_line_window(waves):
    """From the selected word line's rise (10% of its swing) to 50 ns after it falls back."""
    time = waves["time"]
    names = [name for name in waves if re.search(r"wwl\d$", name)]
    if len(names) != 1:
        raise BenchError(f"{len(names)} word lines saved, not the selected one alone")
    wordline = waves[names[0]]
    swing = max(wordline)
    if swing < 1.0:
        raise BenchError(f"the word line peaks at {swing:.3g} V, so nothing was programmed")
    rises, falls = crossings(time, wordline, 0.1 * swing, "rise"), crossings(time, wordline, 0.1 * swing, "fall")
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise BenchError(f"the word line rose {len(rises)} and fell {len(falls)} times, not once each")
    return rises[0], falls[0]


def blow_fall(waves, selected):
    """The selected fuse's largest current and the time in which it falls from 90% to 10% of that at
    the blow. The current must stay below 10% from then until the word line falls, and the selected
    SL must rise meanwhile, which tells a blow from the end of the pulse."""
    time = waves["time"]
    chosen = [abs(value) for value in fuse_currents(waves)[selected]]
    isel = max(chosen)
    lines = [name for name in waves if re.search(r"sld\d$", name)]
    if lines != [f"xdut.xarray.sld{selected[-1]}"]:
        raise BenchError(f"saved SL nodes {lines}, not the selected column's SL alone")
    sl = waves[lines[0]]
    _, fall = word_line_window(waves)
    lows = [moment for moment in crossings(time, chosen, 0.1 * isel, "fall") if moment < fall]
    if not lows:
        raise BenchError(f"the selected fuse {selected} never fell below 10% of {isel * 1e3:.2f} mA, so it did not blow")
    low = lows[0]
    after = [value for moment, value in zip(time, chosen) if low < moment <= fall]
    if after and max(after) >= 0.1 * isel:
        raise BenchError(f"the selected fuse {selected} carried {max(after) * 1e3:.2f} mA again after its blow")
    highs = [moment for moment in crossings(time, chosen, 0.9 * isel, "fall") if moment < low]
    if not highs:
        raise BenchError(f"the selected fuse {selected} never carried 90% of {isel * 1e3:.2f} mA before its blow")
    before, after = value_at(time, sl, highs[-1]), value_at(time, sl, low)
    if after <= before:
        raise BenchError(f"SL fell from {before:.3f} V to {after:.3f} V as the current fell, so the pulse ended without a blow")
    return isel, low - highs[-1]


def brownout_release(waves, selected):
    """1 if the selected SL came down through its own driver once PGMOK fell in the middle of the
    pulse: SL below 10% of VDD while the header still held VPGM above 90%, and at the end of the
    run SL below 50 mV, the pull-up and header gates off (above 90% of VDD) and the pull-down gate
    on (above half VDD); else 0."""
    time, vdd = waves["time"], max(column(waves, "vdd"))
    column_name = selected[-1]
    sl = column(waves, f"xdut.xarray.sld{column_name}")
    vpgm, header = column(waves, "xdut.xarray.vpgm"), column(waves, "xdut.xarray.hg")
    pullup, pulldown = column(waves, f"xdut.xarray.xsl{column_name}.pg"), column(waves, f"xdut.xarray.xsl{column_name}.ng")
    rise, fall = word_line_window(waves)
    drops = [moment for moment in crossings(time, column(waves, "xdut.pgmok"), vdd / 2, "fall") if rise < moment < fall]
    if not drops:
        raise BenchError("PGMOK did not fall while the word line was up, so the pulse saw no brown-out")
    lows = [moment for moment in crossings(time, sl, 0.1 * vdd, "fall") if moment > drops[0]]
    held = value_at(time, vpgm, lows[0]) if lows else 0.0
    print(f"brownout: PGMOK fell at {drops[0] * 1e9:.1f} ns, the word line at {fall * 1e9:.1f} ns")
    if lows:
        print(f"brownout: SL below 10% at {lows[0] * 1e9:.1f} ns with VPGM at {held:.3f} V")
    else:
        print("brownout: SL never fell below 10% of VDD")
    print(f"brownout: at the end SL {sl[-1] * 1e3:.1f} mV, pull-up gate {pullup[-1]:.3f} V, "
          f"header gate {header[-1]:.3f} V, pull-down gate {pulldown[-1]:.3f} V")
    ends = sl[-1] < 0.05 and pullup[-1] > 0.9 * vdd and header[-1] > 0.9 * vdd and pulldown[-1] > vdd / 2
    return int(bool(lows) and held > 0.9 * vdd and ends)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of the whole-macro benches from their waveforms")
    parser.add_argument("bench", choices=["macro", "read", "verify", "program", "blow", "brownout", "powerup"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder with waves.txt and run.log")
    options = parser.parse_args(arguments)
    folder = Path(options.dir)
    try:
        waves = read_waves(folder / "waves.txt")
        if options.bench in ("macro", "read", "verify"):
            errors, reads = sense_errors(waves, read_expectations(folder / "run.log"))
            print(f"errors = {errors}")
            if options.bench == "read":
                print(f"access_ns = {access_ns(waves, reads):.3f}")
        elif options.bench in ("program", "blow", "brownout"):
            selected = [value for kind, value in read_expectations(folder / "run.log") if kind == "selected"]
            if len(selected) != 1:
                raise BenchError("the deck must name exactly one selected fuse")
            # After a brown-out SL can fall through its bleed well after the word line
            isel, iunsel = program_currents(waves, selected[0], to_end=options.bench == "brownout")
            if options.bench == "blow":
                peak, fall = blow_fall(waves, selected[0])
                print(f"iblow_ma = {peak * 1e3:.4f}")
                print(f"blow_fall_ns = {fall * 1e9:.3f}")
            else:
                print(f"isel_ma = {isel * 1e3:.4f}")
            if options.bench == "brownout":
                print(f"sl_down = {brownout_release(waves, selected[0])}")
            print(f"iunsel_ua = {iunsel * 1e6:.4f}")
        else:
            worst = max(abs(value) for values in fuse_currents(waves).values() for value in values)
            print(f"ifuse_max_ua = {worst * 1e6:.4f}")
    except BenchError as error:
        print(f"squef_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
