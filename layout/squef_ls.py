# SQUEF level shifter
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from squef_draw import Sheet  # noqa: E402

GDS = os.environ.get("SQUEF_GDS", "build/gds/squef_ls.gds")

sheet = Sheet("squef_ls")
box, label, pin, row = sheet.box, sheet.label, sheet.pin, sheet.row

# Device rows, each device as (w, l, gate of each finger, strips from the left). Every device on X
# or XB sits next to the gap between the rows, so that the two weakly driven latch nets stay short.
# The input pair XM1 and XM2 are alike and side by side, in one orientation.
pmos = [
    (0.3, 1.0, ["OK"], ["VDD", "EN"]),
    (2, 0.45, ["XB"], ["VDD", "OUT"]),
    (2, 0.45, ["X"], ["VDD", "OUTB"]),
    (0.3, 1.5, ["X"], ["VDD", "XB"]),
    (0.3, 1.5, ["XB"], ["VDD", "X"]),
]
nmos = [
    (2, 0.45, ["IN"], ["EN", "XB"]),
    (2, 0.45, ["INB"], ["VSS", "X"]),
    (0.5, 0.45, ["OKB"], ["VSS", "X"]),
    (1, 0.45, ["XB"], ["VSS", "OUT"]),
    (1, 0.45, ["X"], ["VSS", "OUTB"]),
    (4, 0.45, ["OK", "OK"], ["VSS", "EN", "VSS"]),
]

print("placing the shifter's devices")
X0 = 1.5
pmos_end = row(pmos, X0, "p", "VDD")
nmos_start = pmos_end + 3.0
nmos_end = row(nmos, nmos_start, "n", "VSS")
box("NWell", X0 - 1.2, -2.0, pmos_end + 1.2, 3.4)
box("TGO", X0 - 2.0, -2.5, nmos_end + 2.0, 3.4)
label("Metal1", "VDD", X0, -1.05)
label("Metal1", "VSS", nmos_start, -1.05)

# Take the VSS rail up to its track through the gap before the NMOS
box("Metal1", nmos_start - 1.0, -1.25, nmos_start - 0.4, -0.6)
box("Via1", nmos_start - 0.895, -1.145, nmos_start - 0.705, -0.955)
box("Metal2", nmos_start - 0.9, -1.2, nmos_start - 0.7, -0.9)
pin("VSS", nmos_start - 0.8, -1.05)

# Keep a VSS track between X and XB, and the outputs away from both, since every pair of them
# swings in opposite directions and their coupling counts twice
print(f"routing {len(sheet.tracks)} nets in the channel")
ys = sheet.route(3.6, ["X", "VSS", "XB", "IN", "INB", "EN", "OK", "OKB", "OUT", "OUTB"])
sheet.label_tracks(ys, ("IN", "INB", "OK", "OKB", "OUT", "OUTB"))

# Lengthen the tracks of one-pin nets to the Metal3 minimum area
for net, y in ys.items():
    xs = [x for x, _, _ in sheet.tracks[net]]
    if max(xs) - min(xs) < 0.6:
        box("Metal3", min(xs) - 0.45, y - 0.1, max(xs) + 0.45, y + 0.1)

sheet.write(GDS)
