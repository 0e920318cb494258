# SQUEF macro floorplan
import glob
import json
import math
import os
import re
import struct
import sys
import zlib

try:
    import pya as db
    import pya as lay
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.environ.get("SQUEF_GDS_DIR", os.path.join(ROOT, "build/gds"))
FLOW_DIR = os.environ.get("SQUEF_FLOW", os.path.join(ROOT, "build/flow"))
OUTPUT = os.environ.get("SQUEF_FLOORPLAN_GDS", os.path.join(ROOT, "build/gds/squef_floorplan.gds"))
PNG = os.environ.get("SQUEF_FLOORPLAN_PNG", os.path.join(ROOT, "doc/squef_floorplan.png"))

# Space kept between neighbouring blocks, for their wells and implants; no routing channel is counted
GAP = 2.0
BIT_PITCH = 26.0
SHIFTERS = 38

REFERENCE = ("Design of Small-Area Dual-Port eFuse OTP Memory IP for Power ICs, section 2 (Circuit design) "
             "and the abstract: 32 bits in 187.845 um x 113.180 um (0.0213 mm2) in a 0.18 um process")

# Drawn blocks, their counts, and the outline used while a block's GDS is missing (estimates, um)
BLOCKS = {
    "squef_core": (1, (169.0, 107.5), "the drawn column's last size"),
    "squef_col": (7, (150.0, 107.5), "squef_core less the VREF string units, string switches and decoupling"),
    "squef_sldrv": (8, (70.0, 25.0), "a 600 um PMOS in 60 fingers, a 48 um NMOS, a 10 um MIM and 17 small devices"),
    "squef_rowdrv": (4, (30.0, 26.0), "eight small devices within one 26 um cell row"),
    "squef_ls": (SHIFTERS, (20.0, 10.0), "eleven small devices"),
    "squef_cmp": (1, (204.0, 17.0), "67 small devices in one row"),
    "squef_por": (1, (40.0, 25.0), "seven 10 um long devices, eleven small ones and a 6 um MIM"),
}

# The sequencer's outline without a flow run: 5,920 um2 of cells (Yosys mapping to the typical
# Liberty) at the flow's 35% utilisation
SEQUENCER_ESTIMATE = 5920.0 / 0.35
FLOW_STAGE = "ihp-sg13g2/squef_seq/base"

# Outlines on the kit's boundary layer; estimates and names on layers that the kit does not use
OUTLINE = (189, 4)
ESTIMATE = (1000, 0)
NAME_LAYER = (1000, 1)


class FloorplanError(Exception):
    pass


def shown(path):
    """A path as the project names it, or in full outside the project."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


class Block:
    def __init__(self, name, width, height, source, cell=None):
        self.name, self.width, self.height, self.source, self.cell = name, width, height, source, cell


# ---------------------------------------------------------------------------------------------
# Inputs


def read_block(path, name):
    """The block's top cell and its bounding box from a GDS that must hold it."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise FloorplanError(f"{path}: can't be read as GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise FloorplanError(f"{path}: no cell {name} and {len(tops)} top cells")
        cell = tops[0]
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FloorplanError(f"{path}: cell {cell.name} is empty")
    return layout, cell, box


def measure_blocks(gds_dir):
    blocks = {}
    for name, (count, (width, height), why) in BLOCKS.items():
        path = os.path.join(gds_dir, f"{name}.gds")
        if os.path.exists(path):
            layout, cell, box = read_block(path, name)
            block = Block(name, box.width(), box.height(), f"drawn, {shown(path)}", (layout, cell, box))
        else:
            block = Block(name, width, height, f"estimate, no GDS yet ({why})")
        blocks[name] = block
    return blocks


def flow_area(flow_dir):
    """Die or core area of the sequencer from the flow's metrics, or None without a finished run."""
    logs = sorted(glob.glob(os.path.join(flow_dir, "logs", FLOW_STAGE, "*.json")))
    found = {}
    for path in logs:
        try:
            with open(path) as handle:
                metrics = json.load(handle)
        except (OSError, ValueError) as error:
            raise FloorplanError(f"{path}: flow metrics can't be read ({error})") from None
        for key, value in metrics.items():
            for kind in ("die", "core"):
                if key.endswith(f"design__{kind}__area") and isinstance(value, (int, float)) and value > 0:
                    found[kind] = (float(value), f"{kind} area, {shown(path)} ({key})")
    report = os.path.join(flow_dir, "reports", FLOW_STAGE, "6_finish.rpt")
    if "core" not in found and os.path.exists(report):
        with open(report, errors="replace") as handle:
            match = re.search(r"Design area ([\d.]+) u\^2 ([\d.]+)% utilization", handle.read())
        if not match:
            raise FloorplanError(f"{report}: no design area line")
        cells, utilisation = float(match.group(1)), float(match.group(2))
        found["core"] = (cells / (utilisation / 100), f"core area, {shown(report)}")
    return found.get("die") or found.get("core")


def sequencer_block(flow_dir):
    measured = flow_area(flow_dir)
    if measured:
        area, source = measured
    else:
        area, source = SEQUENCER_ESTIMATE, f"estimate, no flow run under {shown(flow_dir)} (5,920 um2 of cells at 35%)"
    side = math.sqrt(area)
    return Block("squef_seq", side, side, source)


# ---------------------------------------------------------------------------------------------
# Placement: the SL drivers below the columns, each column's SLEN and SLREL shifters beside its
# driver, the row drivers, the detector and the sequencer to the left of the array, and the compare
# with the other shifters in a strip over the array


def place(blocks, sequencer):
    """Every instance as (name, x, y, width, height), lower-left corners in um. A block placed with
    its width and height swapped is turned by 90 degrees."""
    placed = []
    core, column, sldrv = blocks["squef_core"], blocks["squef_col"], blocks["squef_sldrv"]
    shifter = blocks["squef_ls"]
    column_y = sldrv.height + GAP

    # Columns 0 to 7 over their SL drivers, with two shifters beside each driver where they fit
    pair_fits = sldrv.height >= 2 * shifter.height + GAP
    beside = 0
    x = 0.0
    for index in range(8):
        block = core if index == 0 else column
        pitch = max(block.width, sldrv.width)
        placed.append((block.name, x, column_y, block.width, block.height))
        placed.append((sldrv.name, x, 0.0, sldrv.width, sldrv.height))
        if pair_fits and pitch - sldrv.width - GAP >= shifter.width:
            for row in range(2):
                placed.append((shifter.name, x + sldrv.width + GAP, row * (shifter.height + GAP),
                               shifter.width, shifter.height))
            beside += 2
        x += pitch + GAP
    array_width = x - GAP
    array_top = column_y + max(core.height, column.height)

    # Row drivers beside column 0, one per cell row
    rowdrv = blocks["squef_rowdrv"]
    row_x = -GAP - rowdrv.width
    pitch = max(BIT_PITCH, rowdrv.height + GAP)
    for index in range(4):
        placed.append((rowdrv.name, row_x, column_y + index * pitch, rowdrv.width, rowdrv.height))
    array_top = max(array_top, column_y + 3 * pitch + rowdrv.height)

    # Detector stood upright beside the row drivers, and the sequencer beyond it
    detector = blocks["squef_por"]
    upright = sorted((detector.width, detector.height))
    detector_x = row_x - GAP - upright[0]
    placed.append((detector.name, detector_x, 0.0, upright[0], upright[1]))
    placed.append((sequencer.name, detector_x - GAP - sequencer.width, 0.0, sequencer.width, sequencer.height))

    # Compare over column 0, and the other shifters in rows to its right within the array's width
    compare = blocks["squef_cmp"]
    strip_y = array_top + GAP
    placed.append((compare.name, 0.0, strip_y, compare.width, compare.height))
    first = compare.width + GAP
    per_row = max(1, int((array_width - first + GAP) // (shifter.width + GAP)))
    for index in range(SHIFTERS - beside):
        row_index, column_index = divmod(index, per_row)
        placed.append((shifter.name, first + column_index * (shifter.width + GAP),
                       strip_y + row_index * (shifter.height + GAP), shifter.width, shifter.height))
    return placed


def bounding(placed):
    x1 = min(x for _, x, _, _, _ in placed)
    y1 = min(y for _, _, y, _, _ in placed)
    x2 = max(x + w for _, x, _, w, _ in placed)
    y2 = max(y + h for _, _, y, _, h in placed)
    return x1, y1, x2, y2


def summarise(placed):
    """Count, one instance's area and total area for each block name, in placing order."""
    table = {}
    for name, _, _, width, height in placed:
        count, _, total = table.get(name, (0, 0.0, 0.0))
        table[name] = (count + 1, width * height, total + width * height)
    return table


# ---------------------------------------------------------------------------------------------
# Outputs


def write_gds(placed, blocks, sequencer, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("squef_floorplan")
    outline = layout.layer(*OUTLINE)
    estimate = layout.layer(*ESTIMATE)
    names = layout.layer(*NAME_LAYER)
    cells = {}
    for block in list(blocks.values()) + [sequencer]:
        if block.cell:
            _, source, box = block.cell
            target = layout.create_cell(block.name)
            target.copy_tree(source)
            cells[block.name] = (target, box)
    named = set()
    for name, x, y, width, height in placed:
        top.shapes(outline).insert(db.DBox(x, y, x + width, y + height))
        if name in cells:
            target, box = cells[name]
            if abs(width - box.width()) > 1e-6:
                turn = db.DTrans(1, False, x + box.top, y - box.left)
                top.insert(db.DCellInstArray(target.cell_index(), turn))
            else:
                top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
        else:
            top.shapes(estimate).insert(db.DBox(x, y, x + width, y + height))
        if name not in named:
            top.shapes(names).insert(db.DText(name, x + width / 2, y + height / 2))
            named.add(name)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def write_png(gds, png, placed):
    """Draw the drawn blocks' devices and first metal, the outlines and the names into a small PNG."""
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "6")
    layers = [("1/0", 0x30a030, 0), ("5/0", 0xc03030, 0), ("8/0", 0x4060c0, 0),
             ("%d/%d" % ESTIMATE, 0xa0a0a0, 2), ("%d/%d" % OUTLINE, 0x000000, 1), ("%d/%d" % NAME_LAYER, 0x000000, 1)]
    for source, colour, pattern in layers:
        layer = lay.LayerPropertiesNode()
        layer.source = source + "@1"
        layer.fill_color = layer.frame_color = colour
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    x1, y1, x2, y2 = bounding(placed)
    width = 1400
    height = max(120, int(width * (y2 - y1) / (x2 - x1)) + 40)
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)

    # Say in the PNG where the picture comes from
    note = f"Generated by layout/floorplan.py from {shown(gds)}."
    with open(png, "rb") as handle:
        data = handle.read()
    body = b"Comment\x00" + note.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 8 + 13 + 4
    with open(png, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])
    return os.path.getsize(png)


def report(placed, blocks, sequencer):
    table = summarise(placed)
    sources = {name: block.source for name, block in blocks.items()} | {"squef_seq": sequencer.source}
    print(f"{'block':14s} {'count':>5s} {'width x height um':>20s} {'um2 each':>10s} {'um2 in all':>11s}  source")
    for name, (count, each, total) in table.items():
        width, height = next((w, h) for n, _, _, w, h in placed if n == name)
        print(f"{name:14s} {count:5d} {width:9.1f} x {height:8.1f} {each:10.0f} {total:11.0f}  {sources[name]}")
    x1, y1, x2, y2 = bounding(placed)
    area = (x2 - x1) * (y2 - y1)
    blocks_area = sum(total for _, _, total in table.values())
    print(f"blocks alone: {blocks_area:.0f} um2 ({blocks_area / 1e6:.4f} mm2)")
    print(f"macro bounding box: {x2 - x1:.1f} um x {y2 - y1:.1f} um = {area:.0f} um2 ({area / 1e6:.4f} mm2), "
          f"without routing between the blocks")
    print(f"reference: 0.0213 mm2 for 32 bits ({REFERENCE}); this floorplan is {area / 1e6 / 0.0213:.1f} times that")
    return area


def main():
    try:
        print(f"reading the drawn blocks from {shown(GDS_DIR)}")
        blocks = measure_blocks(GDS_DIR)
        for block in blocks.values():
            if not block.cell:
                print(f"{block.name}: no GDS, placing an outline of {block.width:.1f} x {block.height:.1f} um "
                      f"(estimate)")
        sequencer = sequencer_block(FLOW_DIR)
        print(f"squef_seq: {sequencer.width:.1f} x {sequencer.height:.1f} um, {sequencer.source}")
        placed = place(blocks, sequencer)
        write_gds(placed, blocks, sequencer, OUTPUT)
        print(f"wrote {shown(OUTPUT)}")
        size = write_png(OUTPUT, PNG, placed)
        print(f"wrote {shown(PNG)} ({size / 1000:.1f} kB)")
        report(placed, blocks, sequencer)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    status = main()
    if status:
        sys.exit(status)
