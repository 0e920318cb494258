#!/usr/bin/env python3
"""SQUEF program loop resistance"""

import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_PURPOSE = 25

# Sheet resistance in Ohm a square and cut resistance in Ohm. The typical values are RPSQ and RPV
# of the kit's typical ITF (libs.tech/parasitics/itf/sg13g2_typ.itf); the high values are the
# high-end corner of the kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech,
# variants hrhc and hrlc, in milliohms a square and a cut there).
SHEET = {
    "typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                "TopMetal1": 0.018},
    "high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
             "TopMetal1": 0.021},
}
CUT = {
    "typical": {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2},
    "high": {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0},
}

# Wires rise by TC1 of the kit's Rparasitic model (libs.tech/ngspice/models/resistors_mod.lib),
# 0.00353 a kelvin from 27 C, so they are 1.35 times higher at 125 C.
TC1 = 0.00353

STACK = ("Metal2", "Metal3", "Metal4")
STRIP_VIAS = ("Via1", "Via2", "Via3")
STEP = 0.05

# Drawn geometry, as placed by layout/squef_sldrv.py and layout/squef_core.py
PULLUP = {"fingers": 100, "pitch": 0.78, "finger": 10.0, "y0": 0.0}
VPGM_BUS = (-6.0, -2.0)
SL_BUS = (11.0, 15.0)
PROGRAM = {"fingers": 16, "pitch": 0.83, "finger": 10.0}
BIT_PITCH = 26.0
FUSE_X = 23.5
TRUNK = (-6.0, -2.0)

# Parts of the loop that no layout draws yet, with the wire estimates of the array schematic
UNDRAWN = [
    ("SL from the driver along the column to row 3 (array estimate, 4 x 0.75 Ohm)", 3.0),
    ("array ground from the column to the VSS tap past column 7 (array estimate, 8 x 0.375 Ohm)", 3.0),
    ("VPGM from the header in the middle of the SL drivers to column 7 (array estimate, 600 um of 10 um TopMetal1)", 1.1),
]


class LoopError(Exception):
    pass


class Drawing:
    """A GDS file's top cell, flattened one layer at a time."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise LoopError(f"{path}: no such GDS file (run make layout first)")
        self.path = path
        self.layout = db.Layout()
        self.layout.read(path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LoopError(f"{path}: expected one top cell, found {len(tops)}")
        self.top = tops[0]
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                raise LoopError(f"{self.path}: layer {name} {LAYERS[name]} is missing")
            region = db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[name] = region
        return self.regions[name]

    def label(self, metal, text):
        index = self.layout.find_layer(LAYERS[metal][0], LABEL_PURPOSE)
        if index is not None:
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text_string == text:
                    return shape.text_dpos.x, shape.text_dpos.y
        raise LoopError(f"{self.path}: no {metal} label {text}")

    def along(self, layers, x1, y1, x2, y2, axis, corner="typical"):
        """Resistance of the window to a current along axis ("x" or "y"), its layers in parallel."""
        dbu = self.layout.dbu
        window = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
        clipped = {name: self.region(name) & db.Region(window) for name in layers}
        start, end = (x1, x2) if axis == "x" else (y1, y2)
        slices = max(1, round((end - start) / STEP))
        step = (end - start) / slices
        total = 0.0
        for index in range(slices):
            low = start + index * step
            if axis == "x":
                piece = db.Box(round(low / dbu), window.bottom, round((low + step) / dbu), window.top)
                length = piece.width() * dbu
            else:
                piece = db.Box(window.left, round(low / dbu), window.right, round((low + step) / dbu))
                length = piece.height() * dbu
            conductance = 0.0
            for name, region in clipped.items():
                width = (region & db.Region(piece)).area() * dbu * dbu / length
                conductance += width / SHEET[corner][name]
            if conductance <= 0:
                where = f"{axis} = {low:.2f}"
                raise LoopError(f"{self.path}: no {'/'.join(layers)} across the window at {where}")
            total += length / conductance
        return total

    def cuts(self, layer, x1, y1, x2, y2):
        dbu = self.layout.dbu
        window = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            raise LoopError(f"{self.path}: layer {layer} {LAYERS[layer]} is missing")
        found = db.Region(self.top.begin_shapes_rec(index)) & window
        return found.count()

    def cut_resistance(self, layers, x1, y1, x2, y2, corner="typical"):
        """Cut levels in series, each level's cuts in parallel."""
        total = 0.0
        for layer in layers:
            count = self.cuts(layer, x1, y1, x2, y2)
            if count == 0:
                raise LoopError(f"{self.path}: no {layer} cuts in ({x1:.2f}, {y1:.2f}; {x2:.2f}, {y2:.2f})")
            total += CUT[corner][layer] / count
        return total


def strip_share(fingers, parity):
    """Sum of the squared current shares of the strips of one parity, each strip carrying its fingers."""
    shares = []
    for index in range(parity, fingers + 1, 2):
        touching = (index > 0) + (index < fingers)
        shares.append(touching / fingers)
    return sum(share * share for share in shares)


def finger_array(drawing, x0, y0, fingers, pitch, finger, parity, gap, corner, levels=STRIP_VIAS):
    """Strips of one parity: the stub between the array and its bus, then the strip along the finger.

    Current enters a strip evenly along the finger, which makes that part a third of its full value."""
    share = strip_share(fingers, parity)
    left, right = x0, x0 + fingers * pitch + 0.3
    stub = drawing.along(STACK, left, gap[0], right, gap[1], "y", corner)
    middle = parity + 2 * ((fingers // 2) // 2)
    centre = x0 + 0.15 + middle * pitch
    window = (centre - pitch / 2 + 0.01, y0, centre + pitch / 2 - 0.01, y0 + finger)
    along = drawing.along(STACK, *window, "y", corner) / 3 * share
    vias = drawing.cut_resistance(levels, *window, corner) * share
    contacts = drawing.cut_resistance(("Cont",), *window, corner) * share
    return stub, along, vias, contacts


def bus(drawing, y1, y2, feed, first, last, corner):
    """A bus fed at x = feed that hands its current evenly to strips from first to last."""
    near, far = (first, last) if abs(feed - first) < abs(feed - last) else (last, first)
    through = drawing.along(STACK, min(feed, near), y1, max(feed, near), y2, "x", corner)
    spread = drawing.along(STACK, min(near, far), y1, max(near, far), y2, "x", corner) / 3
    return through + spread


def driver_terms(sldrv, corner):
    fingers, pitch, finger, y0 = PULLUP["fingers"], PULLUP["pitch"], PULLUP["finger"], PULLUP["y0"]
    first, last = 0.15, 0.15 + fingers * pitch
    vpgm_x, _ = sldrv.label("Metal4", "VPGM")
    sl_x, _ = sldrv.label("Metal4", "SL")
    # The pull-up's VPGM strips are Metal2 alone, on Via1 cuts only
    source = finger_array(sldrv, 0.0, y0, fingers, pitch, finger, 0, (VPGM_BUS[1], y0), corner, ("Via1",))
    drain = finger_array(sldrv, 0.0, y0, fingers, pitch, finger, 1, (y0 + finger, SL_BUS[0]), corner)
    return [
        ("SL driver, VPGM bus", bus(sldrv, *VPGM_BUS, vpgm_x, first, last, corner)),
        ("SL driver, VPGM strips", source[0] + source[1]),
        ("SL driver, VPGM strip vias and contacts", source[2] + source[3]),
        ("SL driver, SL strips", drain[0] + drain[1]),
        ("SL driver, SL strip vias and contacts", drain[2] + drain[3]),
        ("SL driver, SL bus", bus(sldrv, *SL_BUS, sl_x, first + pitch, last - pitch, corner)),
    ]


def cell_terms(core, row, corner):
    fingers, pitch, finger = PROGRAM["fingers"], PROGRAM["pitch"], PROGRAM["finger"]
    y0 = 5.0 + row * BIT_PITCH
    fuse_y = y0 + finger + 5.6
    first, last = 0.15, 0.15 + fingers * pitch
    ft_pad = (FUSE_X, fuse_y + 2.25, FUSE_X + 4.5, fuse_y + 6.4)
    n_pad = (FUSE_X, fuse_y - 4.9, FUSE_X + 4.5, fuse_y - 0.8)
    strip = (core.cut_resistance(("Via3", "Via2", "Via1", "Cont"), *ft_pad, corner)
             + core.cut_resistance(("Cont", "Via1", "Via2", "Via3"), *n_pad, corner))
    drain = finger_array(core, 0.0, y0, fingers, pitch, finger, 1, (y0 + finger, y0 + finger + 1.0), corner)
    source = finger_array(core, 0.0, y0, fingers, pitch, finger, 0, (y0 - 1.0, y0), corner)
    trunk_x = sum(TRUNK) / 2
    _, tap_y = core.label("Metal4", "VSSB")
    return [
        ("strip heads, cuts of both pads", strip),
        ("N bus", bus(core, y0 + finger + 1.0, y0 + finger + 5.0, FUSE_X + 2.25, first + pitch, last - pitch, corner)),
        ("program NMOS, drain strips", drain[0] + drain[1]),
        ("program NMOS, drain vias and contacts", drain[2] + drain[3]),
        ("program NMOS, source strips", source[0] + source[1]),
        ("program NMOS, source vias and contacts", source[2] + source[3]),
        ("VSSB bus", bus(core, y0 - 5.0, y0 - 1.0, trunk_x, first, last, corner)),
        ("VSSB trunk to the column's tap", core.along(STACK, TRUNK[0], tap_y, TRUNK[1], y0 - 3.0, "y", corner)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sldrv", default="build/gds/squef_sldrv.gds")
    parser.add_argument("--core", default="build/gds/squef_core.gds")
    parser.add_argument("--row", type=int, default=3, help="cell row of the drawn column, 3 is farthest")
    args = parser.parse_args(argv)

    try:
        # Read both drawings
        print(f"program_loop: reading {args.sldrv} and {args.core}", flush=True)
        sldrv, core = Drawing(args.sldrv), Drawing(args.core)
        for drawing in (sldrv, core):
            for layer in ("Cont",) + STACK + STRIP_VIAS:
                drawing.region(layer)

        # Measure each drawn term at both resistance corners
        print(f"program_loop: drawn terms of row {args.row}, at 27 C", flush=True)
        typical = driver_terms(sldrv, "typical") + cell_terms(core, args.row, "typical")
        high = driver_terms(sldrv, "high") + cell_terms(core, args.row, "high")
        rows = [sum(value for _, value in cell_terms(core, row, "typical")) for row in range(4)]
    except LoopError as error:
        print(f"program_loop: {error}", file=sys.stderr)
        return 1

    # Print the terms and the totals
    width = max(len(name) for name, _ in typical)
    print(f"{'term':<{width}}  typical  high")
    for (name, value), (_, worst) in zip(typical, high):
        print(f"{name:<{width}}  {value:7.3f}  {worst:5.3f} Ohm")
    drawn = sum(value for _, value in typical)
    drawn_high = sum(value for _, value in high)
    warm = 1 + TC1 * (125 - 27)
    print("cell terms by row: " + ", ".join(f"row {row} {value:.3f}" for row, value in enumerate(rows)) + " Ohm")
    print(f"drawn_ohm = {drawn:.3f}")
    print(f"drawn_high_ohm = {drawn_high:.3f}")
    print(f"drawn_high_125c_ohm = {drawn_high * warm:.3f}")
    print("not drawn yet, estimates of the array schematic:")
    for name, value in UNDRAWN:
        print(f"  {name}: " + ("no estimate" if value is None else f"{value:.3f} Ohm"))
    total = drawn + sum(value for _, value in UNDRAWN if value is not None)
    print(f"total_ohm = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
