#!/usr/bin/env python3
"""Datasheet tables and plots"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import squef_check  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
# The corners' own temperatures, for rows that run at them
CORNER_TEMPS = {"tt": 27, "ss": -40, "ff": 125, "sf": 125, "fs": -40}
BEGIN = re.compile(r"^<!-- begin generated: (\w+) -->$")
END = "<!-- end generated -->"
WHERE = re.compile(r"^(\w+)((?: \w+=[-\w.]+)*)(?: sample (\d+))?$")


class DatasheetError(Exception):
    pass


def read_values(path):
    """Rows of a signoff values.csv: row, corner, conditions, sample, value (None where no value), unit."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file")
    found = []
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not row, where, value, unit, netlist")
        for number, record in enumerate(reader, start=2):
            match = WHERE.match(record["where"].strip())
            if not match:
                raise DatasheetError(f"{path}:{number}: cannot read the point '{record['where']}'")
            conditions = dict(word.split("=") for word in match[2].split())
            text = record["value"].strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
            if value is not None and not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value '{text}' is not finite")
            found.append({"row": record["row"], "corner": match[1], "conditions": conditions,
                          "sample": int(match[3]) if match[3] else None, "value": value,
                          "unit": record["unit"]})
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def config_rows(path):
    """A signoff configuration with the files it includes: its benches by name, the bench of each
    row, and the cells that have a layout."""
    path = Path(path)
    benches, rows, drawn, seen = {}, {}, set(), set()

    def load(one):
        if one in seen:
            return
        seen.add(one)
        if not one.is_file():
            raise DatasheetError(f"{one}: no configuration")
        try:
            data = tomllib.loads(one.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{one}: {error}") from None
        for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            load(root / included)
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec["figure"].split(".")[0]
        for cell in data.get("cell", []):
            if cell.get("layout"):
                drawn.add(cell["name"].lower())

    root = path.resolve().parent.parent
    load(path.resolve())
    return root, benches, rows, drawn


def netlist_lines(path):
    """The lines of a netlist with continuations joined and control blocks left out."""
    joined, control = [], False
    for line in path.read_text(errors="replace").splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif not control:
            joined.append(line)
    return joined


def netlist_tree(deck):
    """Subcircuits defined in a deck and the files it includes, where each was defined, and the
    subcircuits that the deck's top level instantiates."""
    defined, origin, top, seen = {}, {}, [], set()

    def walk(path):
        path = path.resolve()
        if path in seen:
            return
        if not path.is_file():
            raise DatasheetError(f"{path}: no such netlist")
        seen.add(path)
        current = None
        for line in netlist_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".include":
                if len(words) < 2:
                    raise DatasheetError(f"{path}: an .include without a file")
                walk(path.parent / words[1].strip("\"'"))
            elif head == ".subckt":
                current = words[1].lower()
                defined[current], origin[current] = [], path
            elif head == ".ends":
                current = None
            elif head.startswith("x"):
                kinds = [word for word in words[1:] if "=" not in word]
                if not kinds:
                    raise DatasheetError(f"{path}: instance {words[0]} names no subcircuit")
                (defined[current] if current else top).append(kinds[-1].lower())

    walk(Path(deck))
    return defined, origin, top


def simulated(config, row):
    """What a row's bench simulates, from its deck and the configuration's layout keys: the drawn
    blocks that it reaches as extractions, or the schematic, and any part of the macro that a bench
    file named held_* holds in its idle state instead."""
    root, benches, rows, drawn = config
    if row not in rows:
        raise DatasheetError(f"the configuration has no row {row}")
    bench = benches.get(rows[row])
    if bench is None:
        raise DatasheetError(f"the row {row} names a bench {rows[row]} that the configuration lacks")
    held = []
    if "deck" in bench:
        defined, origin, top = netlist_tree(root / bench["deck"])
        reached, pending = set(), list(top)
        while pending:
            name = pending.pop()
            if name in reached:
                continue
            reached.add(name)
            if name not in drawn:
                pending += defined.get(name, [])
        used = reached & drawn
        held = sorted(name for name in reached - drawn
                      if name in origin and origin[name].name.startswith("held_"))
    else:
        used = {name.lower() for name in bench.get("cell", [])} & drawn
    if used == drawn:
        word = "every drawn block extracted"
    elif used:
        word = "extracted " + ", ".join(sorted(used))
    else:
        word = "schematic"
    if held:
        word += ", " + " and ".join(held) + " held idle"
    return word


def of_row(values, row):
    return [one for one in values if one["row"] == row]


def number(value, digits=3):
    return "no value" if value is None else f"{value:.{digits}g}"


def netlists(chosen, words):
    return ", ".join(sorted({words[one["row"]] for one in chosen}))


def access_table(values, words):
    """Access time per corner, supply and temperature."""
    chosen = [one for one in of_row(values, "access") if one["sample"] is None]
    if not chosen:
        raise DatasheetError("no values of the row access")
    points = sorted({(float(one["conditions"]["vdd"]), float(one["conditions"]["temp"])) for one in chosen})
    head = "| corner | " + " | ".join(f"{vdd:g} V, {temp:g} C" for vdd, temp in points) + " |"
    lines = [head, "|---" * (len(points) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for vdd, temp in points:
            hits = [one for one in chosen if one["corner"] == corner
                    and float(one["conditions"]["vdd"]) == vdd and float(one["conditions"]["temp"]) == temp]
            cells.append(number(hits[0]["value"], 4) if hits else "")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"RD to valid DOUT in ns, bench `read` ({netlists(chosen, words)}).")
    return lines


def rows_table(values, rows, words):
    """One line for each row and point: row, corner, conditions, value and unit, what was simulated."""
    lines = ["| row | corner | conditions | value | simulated |", "|---|---|---|---|---|"]
    for row in rows:
        for one in of_row(values, row):
            if one["sample"] is not None:
                continue
            conditions = ", ".join(f"{key} {value}" for key, value in sorted(one["conditions"].items()))
            lines.append(f"| {row} | {one['corner']} | {conditions} | {number(one['value'], 4)} {one['unit']} "
                         f"| {words[row]} |")
    if len(lines) == 2:
        raise DatasheetError(f"no values of the rows {', '.join(rows)}")
    return lines


def samples_table(values, rows, words):
    """Mismatch rows: samples with a value, without one, and the worst value."""
    lines = ["| row | samples | without a value | least | greatest | simulated |", "|---|---|---|---|---|---|"]
    for row in rows:
        chosen = [one for one in of_row(values, row) if one["sample"] is not None]
        if not chosen:
            lines.append(f"| {row} | no values in this run, see the open items | | | | |")
            continue
        measured = [one["value"] for one in chosen if one["value"] is not None]
        lines.append(f"| {row} | {len(chosen)} | {len(chosen) - len(measured)} "
                     f"| {number(min(measured), 4) if measured else 'none'} "
                     f"| {number(max(measured), 4) if measured else 'none'} {chosen[0]['unit']} | {netlists(chosen, words)} |")
    return lines


def tables(values, source, config):
    note = f"Generated by scripts/datasheet.py from {source}."
    words = {row: simulated(config, row) for row in {one["row"] for one in values}}
    made = {
        "access": access_table(values, words),
        "supply": rows_table(values, ["read_current", "standby", "core_off"], words),
        "program": rows_table(values, ["program_selected", "program_unselected", "program_unselected_fast",
                                       "program_abort", "program_blow", "program_brownout"], words),
        "mismatch": samples_table(values, ["mismatch", "mismatch_verify", "por_mismatch", "por_mismatch_low",
                                           "por_mismatch_high"], words),
    }
    model = [row for row in ("model", "model_read", "model_verify") if of_row(values, row)]
    made["model"] = rows_table(values, model, words) if model else ["The model's rows have no values in this run."]
    return {name: [f"<!-- {note} -->", *lines] for name, lines in made.items()}


def fill(text, blocks):
    """Replace every generated block of the text; each must be one that was made."""
    out, lines, index, seen = [], text.splitlines(), 0, set()
    while index < len(lines):
        match = BEGIN.match(lines[index])
        out.append(lines[index])
        index += 1
        if not match:
            continue
        name = match[1]
        if name not in blocks:
            raise DatasheetError(f"the datasheet asks for a table '{name}' that is not made")
        while index < len(lines) and lines[index] != END:
            index += 1
        if index == len(lines):
            raise DatasheetError(f"the block '{name}' has no end marker")
        out += blocks[name]
        out.append(END)
        index += 1
        seen.add(name)
    missing = set(blocks) - seen
    if missing:
        raise DatasheetError(f"the datasheet has no place for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def waves(path):
    """A run's waveforms, read as the whole-macro checks read them."""
    try:
        return squef_check.read_waves(path)
    except squef_check.BenchError as error:
        raise DatasheetError(str(error)) from None


def plots(column_run, program_run, model_values, folder):
    """BL and VREF during reads, fuse currents in a program pulse, and the model's thresholds."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    made = []
    if column_run:
        made.append(read_plot(column_run, folder, plt))
    made.append(program_plot(program_run, folder, plt))
    made += threshold_plot(model_values, folder, plt)
    return made


def read_plot(column_run, folder, plt):
    read = waves(Path(column_run) / "waves.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    time = [moment * 1e9 for moment in read["time"]]
    axis.plot(time, read["xdut.bl"], label="BL")
    axis.plot(time, read["vref"], label="VREF")
    axis.plot(time, read["saen"], label="SAEN", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("Drawn column: reads of 5 kOhm, 100 Ohm (read tap), 9 kOhm, 3 kOhm (verify tap)", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    return save(figure, Path(folder) / "datasheet_read.png", plt)


def program_plot(program_run, folder, plt):
    program = waves(Path(program_run) / "waves.txt")
    currents = {name: values for name, values in program.items() if re.search(r"xf_r\dc\d", name)}
    if len(currents) != 32:
        raise DatasheetError(f"{program_run}: {len(currents)} fuse currents, not 32")
    selected = [name for name in currents if "xf_r3c7" in name]
    if len(selected) != 1:
        raise DatasheetError(f"{program_run}: no current of the selected fuse r3c7")
    time = [moment * 1e9 for moment in program["time"]]
    # Draw the other fuses over the window that the program check judges, so that the read which
    # loads PD before the pulse does not show as program current.
    try:
        rise, fall = squef_check.word_line_window(program)
    except squef_check.BenchError as error:
        raise DatasheetError(f"{program_run}: {error}") from None
    others = [max(abs(values[index]) for name, values in currents.items() if name != selected[0])
              if rise * 1e9 <= time[index] <= fall * 1e9 + 50 else math.nan
              for index in range(len(time))]
    figure, first = plt.subplots(figsize=(6, 3.2), dpi=100)
    first.plot(time, [abs(value) * 1e3 for value in currents[selected[0]]], label="selected r3c7 (mA)")
    first.set_xlabel("time (ns)")
    first.set_ylabel("mA")
    second = first.twinx()
    second.plot(time, [value * 1e6 for value in others], color="tab:red", linewidth=0.8,
                label="largest other fuse, WWL up (uA)")
    second.set_ylabel("uA")
    figure.legend(fontsize=7, loc="upper right")
    first.set_title("Program pulse at ss, 3.6 V", fontsize=8)
    figure.tight_layout()
    return save(figure, Path(folder) / "datasheet_program.png", plt)


def threshold_plot(model_values, folder, plt):
    made = []
    chosen = [one for one in model_values if one["row"] in ("model_read", "model_verify")]
    if chosen:
        figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
        for row, marker in (("model_read", "o"), ("model_verify", "s")):
            for one in of_row(chosen, row):
                temp = float(one["conditions"].get("temp", CORNER_TEMPS.get(one["corner"], "nan")))
                axis.plot([temp], [one["value"]], marker=marker, linestyle="none")
                axis.annotate(one["corner"], (temp, one["value"]), fontsize=7)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("threshold (kOhm)")
        axis.set_title("Read (circles) and verify (squares) thresholds on the transistors, per corner", fontsize=8)
        figure.tight_layout()
        made.append(save(figure, Path(folder) / "datasheet_thresholds.png", plt))
    return made


def save(figure, path, plt):
    partial = path.with_suffix(".tmp.png")
    figure.savefig(partial)
    plt.close(figure)
    os.replace(partial, path)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fill the datasheet's generated tables and draw its plots")
    parser.add_argument("values", help="spec/values.csv of a signoff run of signoff/squef.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, as the tables name it")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--config", default="signoff/squef.toml", help="the configuration whose benches made the values")
    parser.add_argument("--column-run", help="a run folder of the column bench, for the read plot")
    parser.add_argument("--program-run", help="a run folder of the program bench, for the program plot")
    options = parser.parse_args(arguments)
    try:
        values = read_values(options.values)
        sheet = Path(options.datasheet)
        if not sheet.is_file():
            raise DatasheetError(f"{sheet}: no datasheet")
        text = fill(sheet.read_text(), tables(values, f"the values of {options.run}", config_rows(options.config)))
        if options.column_run and not options.program_run:
            raise DatasheetError("the plots need --program-run")
        if options.program_run:
            for path in plots(options.column_run, options.program_run, values, sheet.parent):
                print(f"wrote {path}")
        partial = sheet.with_suffix(".tmp")
        partial.write_text(text)
        os.replace(partial, sheet)
        print(f"wrote {sheet}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
