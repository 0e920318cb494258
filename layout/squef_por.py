# SQUEF power-on detector
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from squef_draw import Sheet  # noqa: E402

GDS = os.environ.get("SQUEF_GDS", "build/gds/squef_por.gds")

sheet = Sheet("squef_por")
box, label, pcell, pin, drop, stack, row = sheet.box, sheet.label, sheet.pcell, sheet.pin, sheet.drop, sheet.stack, sheet.row

# Device rows, each device as (w, l, gate of each finger, strips from the left). The sense and
# load stacks come first in their rows, each one device of fingers in series on one diffusion, so
# that every long gate lies in one orientation and the stacks' inner nodes need no wire.
pmos = [
    (1.5, 10, ["VSS"] * 5, ["VDD", None, None, None, None, "S"]),
    (0.3, 0.45, ["S"], ["VDD", "P1"]),
    (0.3, 0.45, ["S"], ["P1", "A"]),
    (0.3, 1.0, ["A"], ["P1", "VSS"]),
    (0.6, 0.45, ["A"], ["VDD", "B"]),
    (2, 0.45, ["B"], ["VDD", "PGMOK"]),
    (1, 0.45, ["PGMOK"], ["VDD", "PGMOKB"]),
]
nmos = [
    (1.2, 0.45, ["VDDC"] * 4, ["VSS", None, None, None, "S"]),
    (0.3, 0.45, ["S"], ["VSS", "N1"]),
    (0.3, 0.45, ["S"], ["N1", "A"]),
    (0.3, 0.45, ["A"], ["N1", "VDD"]),
    (0.3, 0.45, ["A"], ["VSS", "B"]),
    (1, 0.45, ["B"], ["VSS", "PGMOK"]),
    (0.5, 0.45, ["PGMOK"], ["VSS", "PGMOKB"]),
]

print("placing the detector's devices")
X0 = 1.5
pmos_end = row(pmos, X0, "p", "VDD")
nmos_start = pmos_end + 3.0
nmos_end = row(nmos, nmos_start, "n", "VSS")
box("NWell", X0 - 1.2, -2.0, pmos_end + 1.2, 3.4)
label("Metal1", "VDD", X0, -1.05)
label("Metal1", "VSS", nmos_start, -1.05)


def rail_pin(net, x):
    """A rail taken from its tie up to its track."""
    box("Metal1", x - 0.3, -1.25, x + 0.3, -0.6)
    box("Via1", x - 0.095, -1.145, x + 0.095, -0.955)
    box("Metal2", x - 0.1, -1.2, x + 0.1, -0.9)
    pin(net, x, -1.05)


# Take both rails up to their tracks through the gaps at the row ends
rail_pin("VDD", X0 - 0.8)
rail_pin("VSS", nmos_start - 0.8)

# Place the start-up capacitor over the channel, VDD on its top plate and S on its bottom plate
CHANNEL = 4.0
channel_top = CHANNEL + 0.6 * len(sheet.tracks)
cap_x, cap_y, cap_size = X0 + 2.0, channel_top + 2.0, 6.0
pcell("cmim", cap_x, cap_y, w=f"{cap_size}u", l=f"{cap_size}u")
tab_y = cap_y + cap_size + 2.2
box("TopMetal1", cap_x + cap_size / 2 - 0.82, cap_y + cap_size / 2, cap_x + cap_size / 2 + 0.82, tab_y + 0.82)
box("Metal5", cap_x + cap_size / 2 - 0.31, tab_y - 0.31, cap_x + cap_size / 2 + 0.31, tab_y + 0.31)
box("TopVia1", cap_x + cap_size / 2 - 0.21, tab_y - 0.21, cap_x + cap_size / 2 + 0.21, tab_y + 0.21)
stack(cap_x + cap_size / 2, tab_y, 4, 5, 0.62, 0.62)
box("Metal4", cap_x + cap_size + 1.0 - 0.2, tab_y - 0.2, cap_x + cap_size / 2, tab_y + 0.2)
box("Metal4", cap_x + cap_size + 1.0 - 0.2, channel_top, cap_x + cap_size + 1.0 + 0.2, tab_y + 0.2)
drop("VDD", cap_x + cap_size + 1.0, channel_top)
stack(cap_x - 0.3, cap_y + cap_size / 2, 4, 5)
box("Metal4", cap_x - 0.5, channel_top, cap_x - 0.1, cap_y + cap_size / 2)
drop("S", cap_x - 0.3, channel_top)

box("TGO", X0 - 2.0, -2.5, nmos_end + 2.0, tab_y + 1.5)

print(f"routing {len(sheet.tracks)} nets in the channel")
ys = sheet.route(CHANNEL, ["S", "P1", "A", "N1"])
sheet.label_tracks(ys, ("VDDC", "PGMOK", "PGMOKB"))

sheet.write(GDS)
