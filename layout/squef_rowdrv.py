# SQUEF row driver
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from squef_draw import Sheet  # noqa: E402

GDS = os.environ.get("SQUEF_GDS", "build/gds/squef_rowdrv.gds")


sheet = Sheet("squef_rowdrv")
box, label, pin, row = sheet.box, sheet.label, sheet.pin, sheet.row

# Word-line current density. A program gate load of 3.5 pF charged once a pulse, and the read
# gates once a clock, average well under 0.1 mA, within the kit's 0.4 mA a via cut and 0.4 mA for a
# 0.2 um stub at 2 mA/um, so the helper's single cuts and 0.2 um stubs carry every output.
# Devices are listed as (w, l, gate of each finger, strips from the left).
X0 = 0.0
pmos = [
    (2, 0.4, ["WWLEN"], ["VDD", "WWLP"]),
    (2, 0.4, ["WWLP"], ["VDD", "WWL"]),
    (2, 0.4, ["RWLEN"], ["VDD", "RWLP"]),
    (8, 0.4, ["RWLP", "RWLP"], ["VDD", "RWL", "VDD"]),
]
nmos = [
    (1, 0.45, ["WWLEN"], ["VSS", "WWLP"]),
    (1, 0.45, ["WWLENB"], ["VSS", "WWL"]),
    (1, 0.45, ["RWLEN"], ["VSS", "RWLP"]),
    (4, 0.45, ["RWLENB"], ["VSS", "RWL"]),
]

print("placing the drivers")
pmos_end = row(pmos, X0, "p", "VDD")
nmos_start = pmos_end + 3.0
nmos_end = row(nmos, nmos_start, "n", "VSS")
box("NWell", X0 - 1.2, -2.0, pmos_end + 1.2, 6.0)
box("TGO", X0 - 2.0, -2.5, nmos_end + 2.0, 6.5)
label("Metal1", "VDD", X0, -1.05)
label("Metal1", "VSS", nmos_start, -1.05)

# ---------------------------------------------------------------------------------------------
CHANNEL = 6.0
print(f"routing {len(sheet.tracks)} nets in the channel")
ys = sheet.route(CHANNEL)

# Lengthen the short tracks of single-stub nets to the Metal3 minimum area (M3.d)
for net, y in ys.items():
    start = min(x for x, _, _ in sheet.tracks[net])
    box("Metal3", start - 0.145, y - 0.1, start + 0.855, y + 0.1)
sheet.label_tracks(ys, ("RWLEN", "RWLENB", "WWLEN", "WWLENB", "RWL", "WWL"))

sheet.write(GDS)
