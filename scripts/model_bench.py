#!/usr/bin/env python3
"""Read-path model characterisation"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "benches" / "model"
HARNESS = ROOT / "tests" / "model" / "read_thresholds.sv"
MODEL = ROOT / "model" / "squef_read.sv"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Search ranges and the states of the block runs
READ_RANGE_OHM = (500.0, 4000.0)
VERIFY_RANGE_OHM = (2500.0, 12000.0)
OFFSET_RANGE_V = (-0.06, 0.06)
ROUNDS = 3
COLUMNS = 8
NOMINAL_READ_OHM = 1600.0
INTACT_OHM = 100.0
BLOWN_OHM = 5000.0

VALUE = re.compile(r"^([a-z]\w*) = (\S+)\s*$")
FAILED_MEASURE = re.compile(r"(?i)^\s*(error: measure\s+\S+|\.?meas(ure)?\s+\w+\s+\S+.*failed!)")
SPICE_ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"interrupted due to error|undefined parameter|unable to open|no such vector|"
                         r"no such command|is not a valid .* line|too (few|many) parameters|ic on non-existent node")


class BenchError(Exception):
    pass


# Corner settings

def corner_from(environ):
    """The run's folder, header, netlist, corner name and VDD from signoff's variables."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{environ['SIGNOFF_VDD']}' is not a number") from None
    if not math.isfinite(vdd) or not 1.0 < vdd < 5.0:
        raise BenchError(f"SIGNOFF_VDD {vdd} V is outside any supply of this macro")
    corner = {"folder": Path(environ["SIGNOFF_DIR"]), "header": Path(environ["SIGNOFF_HEADER"]),
              "netlist": Path(environ["SIGNOFF_NETLIST"]), "name": environ["SIGNOFF_CORNER"], "vdd": vdd}
    for key in ("header", "netlist"):
        if not corner[key].is_file():
            raise BenchError(f"{corner[key]}: no such file")
    if not corner["folder"].is_dir():
        raise BenchError(f"{corner['folder']}: no such folder")
    return corner


# Log reading

def parse_values(text, source="log"):
    """The 'name = number' lines that a deck or the harness printed."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, word = match[1], match[2]
        try:
            number = float(word)
        except ValueError:
            raise BenchError(f"{source}: '{line.strip()}' is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} is not finite")
        if name in found:
            raise BenchError(f"{source}: {name} printed twice")
        found[name] = number
    return found


def need(values, name, source="log"):
    if name not in values:
        raise BenchError(f"{source}: no value of {name}")
    return values[name]


def check_log(text, source="log"):
    """Fail on any ngspice error or failed measure."""
    for line in text.splitlines():
        if FAILED_MEASURE.match(line) or SPICE_ERROR.search(line):
            raise BenchError(f"{source}: {line.strip()[:160]}")


# Figures from the runs

def tap_ratio(vtap, vdd):
    if not 0.0 < vtap < vdd:
        raise BenchError(f"tap at {vtap} V is not between VSS and VDD ({vdd} V)")
    return vtap / vdd


def read_path(vdd, vbl, icell_ma, rstate):
    """Load resistance above BL, and BL to VSS less the stated fuse state, from one operating point."""
    if icell_ma <= 0.0:
        raise BenchError(f"cell current {icell_ma} mA does not flow from BL to SL")
    if not 0.0 < vbl < vdd:
        raise BenchError(f"BL at {vbl} V is not between VSS and VDD ({vdd} V)")
    current = icell_ma * 1e-3
    return (vdd - vbl) / current, vbl / current - rstate


def bit_line_v(vdd, r_load, r_path, fuse):
    return vdd * (fuse + r_path) / (r_load + fuse + r_path)


def decide(levels, vddc, source="DOUT"):
    """Logic bits of DOUT levels, which must lie within 20% of a rail."""
    if vddc <= 0.0:
        raise BenchError(f"{source}: VDDC is {vddc} V")
    bits = []
    for index, level in enumerate(levels):
        if -0.2 * vddc < level < 0.2 * vddc:
            bits.append(0)
        elif 0.8 * vddc < level < 1.2 * vddc:
            bits.append(1)
        else:
            raise BenchError(f"{source} {index} at {level} V is no logic level of a {vddc} V supply")
    return bits


def worst(*delays):
    """The longest of the delays, every one of which must be positive."""
    if not delays or any(not math.isfinite(delay) or delay <= 0.0 for delay in delays):
        raise BenchError(f"delays {delays} are not all positive")
    return max(delays)


def error_pct(model, transistors):
    if transistors <= 0.0:
        raise BenchError(f"threshold of the transistors is {transistors}")
    return 100.0 * abs(model - transistors) / transistors


class Search:
    """A bracket narrowed by rounds of eight points, each of which reads 0 below the threshold and 1
    above it. The first round spans the whole range, later rounds lie inside the last bracket."""

    def __init__(self, name, low, high, count=COLUMNS):
        if not low < high:
            raise BenchError(f"{name}: range {low} to {high} is empty")
        self.name, self.low, self.high, self.count, self.rounds = name, low, high, count, 0

    def points(self):
        if self.rounds == 0:
            step = (self.high - self.low) / (self.count - 1)
            return [self.low + index * step for index in range(self.count)]
        step = (self.high - self.low) / (self.count + 1)
        return [self.low + index * step for index in range(1, self.count + 1)]

    def narrow(self, bits):
        points = self.points()
        if len(bits) != len(points) or any(bit not in (0, 1) for bit in bits):
            raise BenchError(f"{self.name}: {len(points)} results of 0 or 1 expected, got {bits}")
        if any(later < earlier for earlier, later in zip(bits, bits[1:])):
            raise BenchError(f"{self.name}: results {bits} at {points} do not rise once")
        if self.rounds == 0 and (bits[0] != 0 or bits[-1] != 1):
            raise BenchError(f"{self.name}: no flip between {self.low:g} and {self.high:g} (results {bits})")
        edges = [self.low, *points, self.high] if self.rounds else points
        marks = [0, *bits, 1] if self.rounds else bits
        flip = marks.index(1)
        self.low, self.high = edges[flip - 1], edges[flip]
        self.rounds += 1

    @property
    def value(self):
        if self.rounds == 0:
            raise BenchError(f"{self.name}: no round run")
        return (self.low + self.high) / 2


# Simulation runs

def spice_deck(template, includes, parameters):
    """The template's title, the includes and parameters, then the template's body."""
    lines = template.split("\n", 1)
    if len(lines) < 2 or not lines[0].strip() or lines[0].startswith(("*", ".")):
        raise BenchError("deck template has no title line")
    head = [f'.include "{path}"' for path in includes]
    head += [f".param {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join([lines[0], *head, lines[1]])


def write_file(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def run_deck(corner, name, parameters):
    """Run one deck in the run's folder and return what it printed."""
    template = PARTS / f"{name.split('_')[0]}.sp"
    if not template.is_file():
        raise BenchError(f"{template}: no such deck template")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, STDCELL).is_file():
        raise BenchError("PDK_ROOT does not hold the kit's standard-cell netlist")
    includes = [corner["header"], corner["netlist"], Path(pdk, STDCELL), PARTS / "column.inc"]
    deck = corner["folder"] / f"{name}.sp"
    log = corner["folder"] / f"{name}.log"
    write_file(deck, spice_deck(template.read_text(), includes, parameters))
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=corner["folder"],
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, log.name)
    if done.returncode != 0:
        raise BenchError(f"{log.name}: ngspice stopped with exit code {done.returncode}")
    return parse_values(text, log.name)


def model_thresholds(corner, parameters, model):
    """Both thresholds of the read-path model in Icarus, with a read on either side of each."""
    if not model.is_file():
        raise BenchError(f"{model}: no such model")
    program = corner["folder"] / "read_thresholds.vvp"
    settings = [f"-Pread_thresholds.{name}={value:.9g}" for name, value in parameters.items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "read_thresholds", *settings,
                               str(HARNESS), str(model)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {(compiled.stderr or compiled.stdout).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    write_file(corner["folder"] / "read_thresholds.log", done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp stopped with exit code {done.returncode}")
    return model_output(done.stdout)


def model_output(text):
    """Both thresholds from the harness's output, once each read beside them has flipped."""
    values = parse_values(text, "model")
    for tap in ("read", "verify"):
        below, above = need(values, f"{tap}_below_bit", "model"), need(values, f"{tap}_above_bit", "model")
        if (below, above) != (0, 1):
            raise BenchError(f"model reads {below:g} and {above:g} on either side of its {tap} threshold")
    thresholds = need(values, "model_read_ohm", "model"), need(values, "model_verify_ohm", "model")
    if not 0.0 < thresholds[0] < thresholds[1]:
        raise BenchError(f"model thresholds {thresholds} are not positive and rising from read to verify")
    return thresholds


def characterise(corner, model):
    vdd = corner["vdd"]
    print(f"model: corner {corner['name']}, VDD {vdd:g} V", flush=True)

    # Take the taps, load and read path at one operating point
    print("model: taps and read path, operating point", flush=True)
    path = run_deck(corner, "path", {"rnominal": NOMINAL_READ_OHM})
    if abs(need(path, "vdd_v") - vdd) > 1e-3:
        raise BenchError(f"the deck ran at {need(path, 'vdd_v')} V, not at the corner's {vdd} V")
    read_ratio = tap_ratio(need(path, "vref_read_v"), vdd)
    verify_ratio = tap_ratio(need(path, "vref_verify_v"), vdd)
    r_load, r_path = read_path(vdd, need(path, "vbl_v"), need(path, "icell_ma"), NOMINAL_READ_OHM)

    # Search the flip-flop's offset at the read tap and take its delay
    offset = Search("offset", *OFFSET_RANGE_V)
    delays = []
    for number in range(1, ROUNDS + 1):
        print(f"model: offset round {number} of {ROUNDS}, {1e3 * offset.low:.3f} to {1e3 * offset.high:.3f} mV",
              flush=True)
        parameters = {"vread": read_ratio * vdd, "vhigh": bit_line_v(vdd, r_load, r_path, BLOWN_OHM),
                      "vlow": bit_line_v(vdd, r_load, r_path, INTACT_OHM)}
        parameters |= {f"diffread{index}": value for index, value in enumerate(offset.points())}
        values = run_deck(corner, f"offset_round{number}", parameters)
        levels = [need(values, f"read_dout{index}") for index in range(COLUMNS)]
        offset.narrow(decide(levels, need(values, "vddc_v"), "offset DOUT"))
        delays.append(worst(need(values, "dout_rise_ns"), need(values, "dout_fall_ns")))
    t_sense = worst(*delays)

    # Search both thresholds on eight columns
    read = Search("read threshold", *READ_RANGE_OHM)
    verify = Search("verify threshold", *VERIFY_RANGE_OHM)
    for number in range(1, ROUNDS + 1):
        print(f"model: threshold round {number} of {ROUNDS}, read {read.low:.1f} to {read.high:.1f} Ohm, "
              f"verify {verify.low:.1f} to {verify.high:.1f} Ohm", flush=True)
        parameters = {f"rread{index}": value for index, value in enumerate(read.points())}
        parameters |= {f"rverify{index}": value for index, value in enumerate(verify.points())}
        values = run_deck(corner, f"threshold_round{number}", parameters)
        vddc = need(values, "vddc_v")
        for search, tap in ((read, "read"), (verify, "verify")):
            levels = [need(values, f"{tap}_dout{index}") for index in range(COLUMNS)]
            search.narrow(decide(levels, vddc, f"{tap}-tap DOUT"))

    # Run the model with the measured parameters
    print("model: thresholds of the read-path model in Icarus", flush=True)
    settings = {"VDD_V": vdd, "R_LOAD_OHM": r_load, "R_PATH_OHM": r_path, "READ_TAP_RATIO": read_ratio,
                "VERIFY_TAP_RATIO": verify_ratio, "OFFSET_V": offset.value, "T_SENSE_NS": t_sense}
    model_read, model_verify = model_thresholds(corner, settings, model)

    return {
        "rth_err_pct": error_pct(model_read, read.value),
        "rth_read_kohm": read.value / 1e3,
        "rth_verify_kohm": verify.value / 1e3,
        "model_read_kohm": model_read / 1e3,
        "model_verify_kohm": model_verify / 1e3,
        "rth_verify_err_pct": error_pct(model_verify, verify.value),
        "r_load_ohm": r_load,
        "r_path_ohm": r_path,
        "read_tap_ratio": read_ratio,
        "verify_tap_ratio": verify_ratio,
        "offset_mv": 1e3 * offset.value,
        "t_sense_ns": t_sense,
    }


def main():
    try:
        figures = characterise(corner_from(os.environ), MODEL)
    except BenchError as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
