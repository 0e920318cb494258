"""Space beside wide metal lines: rules M1.e, M1.f, Mn.e and Mn.f of the kit's layout rules.

Each rule asks a larger space between two lines of one metal where at least one of them is wider
than a width, over a parallel run longer than a length (Mn.e: 0.24 um beside a line wider than
0.39 um over more than 1.0 um). The kit's KLayout deck, which signoff's drc check runs, measures
them as the separation between a metal and the wide part of the same metal, and finds nothing
where both lines are wide: two 0.6 um Metal2 lines 0.23 um apart over 10 um pass it. This script
stands in for those four rules. For each metal it finds every two edges that face each other
closer than the rule's space with a projection longer than the rule's run, and reports the pairs
where the part of either edge that bounds a wide line is longer than the run. A line is wide where
it survives shrinking by half the rule's width and growing back, as in the kit's deck. The values
are read from the kit's own rule table.

    python3 scripts/wide_space.py build/gds/squef_col.gds [more GDS files]

Prints a line for each rule broken and one for each file, and exits 1 if any pair is found and 2
on a file or rule table it can't read.
"""
import json
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from program_loop import LAYERS  # noqa: E402

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {f"M{level}": LAYERS[f"Metal{level}"] for level in range(1, 6)}
PLACES_SHOWN = 3


class Bad(Exception):
    pass


def rules():
    """(name, layer, space, width, run) in um for every metal, from the kit's rule table."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Bad("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    path = os.path.join(root, RULE_TABLE)
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise Bad(f"can't read the kit's rule table {path}: {error}") from error
    found = []
    for metal, layer in METALS.items():
        stem = "M1" if metal == "M1" else "Mn"
        for letter in ("e", "f"):
            key = f"{stem}_{letter}"
            try:
                values = [float(table[name]) for name in (key, key + "_w", key + "_cr")]
            except (KeyError, TypeError, ValueError) as error:
                raise Bad(f"the kit's rule table {path} has no usable {key}: {error}") from error
            found.append((f"{metal}.{letter}", layer, *values))
    return found


def top_cell(path):
    if not os.path.isfile(path):
        raise Bad(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Bad(f"{path}: not a layout KLayout can read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Bad(f"{path}: {len(tops)} top cells, where one is expected")
    return layout, tops[0]


def violations(layout, cell, layer, space, width, run):
    """The edge pairs of one rule on one metal, in database units."""
    dbu = layout.dbu
    index = layout.find_layer(*layer)
    if index is None:
        return []
    metal = db.Region(cell.begin_shapes_rec(index))
    metal.merge()
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    run_dbu = round(run / dbu)
    pairs = metal.space_check(round(space / dbu), False, db.Region.Euclidian, None, run_dbu + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide_edges).length() > run_dbu:
                found.append(pair)
                break
    return found


def check(path, table):
    """A line for each rule broken in the file, then one for the file; returns the pairs found."""
    layout, cell = top_cell(path)
    total = 0
    for name, layer, space, width, run in table:
        found = violations(layout, cell, layer, space, width, run)
        if not found:
            continue
        total += len(found)
        places = [pair.bbox().center() for pair in found[:PLACES_SHOWN]]
        line = (f"{cell.name} {name}: {len(found)} of space under {space} um beside a line wider than "
                f"{width} um over more than {run} um, at ")
        line += ", ".join(f"({p.x * layout.dbu:.3f}, {p.y * layout.dbu:.3f})" for p in places)
        if len(found) > PLACES_SHOWN:
            line += f" and {len(found) - PLACES_SHOWN} more"
        print(line)
    names = " ".join(name for name, *_ in table)
    print(f"{cell.name}: {total} pairs in {path} ({names})")
    return total


def main(argv):
    if not argv:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        print("usage: python3 scripts/wide_space.py GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        table = rules()
        total = sum(check(path, table) for path in argv)
    except Bad as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    print(f"wide_space: {total} pairs in {len(argv)} files")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
