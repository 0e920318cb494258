# SQUEF drawn compare
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from squef_draw import Sheet  # noqa: E402

GDS = os.environ.get("SQUEF_GDS", "build/gds/squef_cmp.gds")

sheet = Sheet("squef_cmp")
box, label, cuts, row, pin = sheet.box, sheet.label, sheet.cuts, sheet.row, sheet.pin

BITS = 8
CHANNEL = 6.0
GROUP_GAP = 3.0
VDD_BUS, VSS_BUS = -2.6, -3.4
BUS_HALF = 0.25
MIN_TRACK = 1.0

# DYN and FOOT keep the same tracks in every section, so that the long buses joining the sections
# each sit on one line. They are kept seven tracks apart because FOOT falls as the foot turns on,
# and on the next track it coupled 18 fF of DYN's 56 fF. DYN's neighbour is a static net in every
# section (VSS or a PD track of one pin).
SHARED = {"DYN": 0, "FOOT": 7}

right = [0.0]
wells = []
taps = []
spans = {net: [] for net in SHARED}


def group(devices, x, kind, rail):
    """One row of devices on one rail, in its own well for PMOS; returns the end."""
    end = row(devices, x, kind, rail)
    if kind == "p":
        wells.append((x - 1.2, end + 1.2))
    taps.append((x - 0.5, end + 0.5, rail))
    right[0] = max(right[0], end + 1.5)
    return end


def rail_pin(net, start):
    """Take a row's rail up to its track through the gap before the row."""
    box("Metal1", start - 1.0, -1.25, start - 0.4, -0.6)
    box("Via1", start - 0.895, -1.145, start - 0.705, -0.955)
    box("Metal2", start - 0.9, -1.2, start - 0.7, -0.9)
    pin(net, start - 0.8, -1.05)


def route_section(first, ports):
    """Route the section's nets in its own channel, label its ports and keep the shared spans."""
    ys = sheet.route(CHANNEL, first)

    # Lengthen a one-pin track to the Metal3 minimum area
    for net, y in ys.items():
        xs = [x for x, _, _ in sheet.tracks[net]]
        if max(xs) - min(xs) < MIN_TRACK:
            middle = (max(xs) + min(xs)) / 2
            box("Metal3", middle - MIN_TRACK / 2, y - 0.1, middle + MIN_TRACK / 2, y + 0.1)

    for net in SHARED:
        assert ys[net] == CHANNEL + 0.6 * SHARED[net], f"{net} left its track"
        spans[net] += [x for x, _, _ in sheet.tracks[net]]
    sheet.label_tracks(ys, ports)
    sheet.tracks.clear()


# ---------------------------------------------------------------------------------------------
# Enable, precharge, keeper, foot, verdict latch and down shifter, each device listed as
# (w, l, gate of each finger, strips from the left)
core_pmos = [(4, 0.45, ["HELD"], ["VDDC", "PFB"])]
pmos = [
    (2, 0.45, ["CMPEN"], ["VDD", "CMPENB"]),
    (2, 0.45, ["CMPENB"], ["VDD", "CMPEND"]),
    (4, 0.45, ["CMPEND", "CMPEND"], ["VDD", "DYN", "VDD"]),
    (0.5, 10, ["VSS"], ["VDD", "DYN"]),
    (2, 0.45, ["DYN"], ["VDD", "MISS"]),
    (1, 0.45, ["CMPENB"], ["MISS", "HELD"]),
    (1, 0.45, ["HELD"], ["VDD", "HELDB"]),
    (0.5, 0.45, ["HELDB"], ["VDD", "BACKP"]),
    (0.5, 0.45, ["CMPEN"], ["BACKP", "HELD"]),
]
nmos = [
    (1, 0.45, ["HELD"], ["VSS", "PFB"]),
    (1, 0.45, ["CMPEN"], ["VSS", "CMPENB"]),
    (1, 0.45, ["CMPENB"], ["VSS", "CMPEND"]),
    (4, 0.45, ["CMPEND", "CMPEND"], ["VSS", "FOOT", "VSS"]),
    (1, 0.45, ["DYN"], ["VSS", "MISS"]),
    (1, 0.45, ["CMPEN"], ["MISS", "HELD"]),
    (0.5, 0.45, ["HELD"], ["VSS", "HELDB"]),
    (0.5, 0.45, ["CMPENB"], ["HELD", "BACKN"]),
    (0.5, 0.45, ["HELDB"], ["BACKN", "VSS"]),
]

print("placing the enable, latch and down shifter")
X0 = 2.0
core_end = group(core_pmos, X0, "p", "VDDC")
pmos_start = core_end + GROUP_GAP + 1.5
pmos_end = group(pmos, pmos_start, "p", "VDD")
nmos_start = pmos_end + GROUP_GAP
nmos_end = group(nmos, nmos_start, "n", "VSS")

# Take VSS into the channel for the keeper's gate
rail_pin("VSS", nmos_start)
label("Metal1", "VDDC", X0, -1.05)
route_section(["DYN", "VSS", "CMPEN", "CMPENB", "CMPEND", "HELD", "HELDB", "FOOT", "MISS", "BACKP",
              "BACKN", "PFB"], ["CMPEN", "PFB"])

# ---------------------------------------------------------------------------------------------
# Eight legs, each the same slice: the Q inverter on VDD, then its four leg NMOS on VSS. Only the
# net names change from bit to bit.


def leg(bit, x):
    q, qb, pd, pdb, high, low = (f"{name}{bit}" for name in ("Q", "QB", "PD", "PDB", "HIGH", "LOW"))
    p_end = group([(1, 0.45, [q], ["VDD", qb])], x, "p", "VDD")
    n_start = p_end + GROUP_GAP
    devices = [
        (0.5, 0.45, [q], ["VSS", qb]),
        (1, 0.45, [pd], ["DYN", high]),
        (1, 0.45, [qb], [high, "FOOT"]),
        (1, 0.45, [pdb], ["DYN", low]),
        (1, 0.45, [q], [low, "FOOT"]),
    ]
    n_end = group(devices, n_start, "n", "VSS")
    route_section(["DYN", pd, pdb, q, qb, high, low, "FOOT"], [q, pd, pdb])
    return n_end


print("placing the eight legs")
SLICE_START = nmos_end + GROUP_GAP
slice_pitch = None
x = SLICE_START
for bit in range(BITS):
    end = leg(bit, x)
    if slice_pitch is None:
        slice_pitch = end + GROUP_GAP - x
    x += slice_pitch
print(f"slice pitch {slice_pitch:.2f} um")

# ---------------------------------------------------------------------------------------------
# Join the sections: DYN and FOOT along their tracks, VDD and VSS on Metal2 buses below the taps

for net, index in SHARED.items():
    y = CHANNEL + 0.6 * index
    box("Metal3", min(spans[net]) - 0.145, y - 0.1, max(spans[net]) + 0.145, y + 0.1)

for bus, name in ((VDD_BUS, "VDD"), (VSS_BUS, "VSS")):
    box("Metal2", X0 - 1.0, bus - BUS_HALF, right[0], bus + BUS_HALF)
    label("Metal2", name, X0 - 0.5, bus)

# Drop each tie at its left end to its bus; the VDDC tie of the down shifter is its own port
for left, _, rail in taps:
    if rail == "VDDC":
        continue
    bus = VDD_BUS if rail == "VDD" else VSS_BUS
    box("Metal1", left, bus - BUS_HALF, left + 0.6, -1.05)
    cuts("Via1", left + 0.05, bus - BUS_HALF + 0.05, left + 0.55, bus + BUS_HALF - 0.05, size=0.19, pitch=0.48)

# Wells and the thick-gate marker
for x1, x2 in wells:
    box("NWell", x1, -2.0, x2, 5.8)
box("TGO", X0 - 2.0, -4.2, right[0] + 0.5, 5.8)

sheet.write(GDS)
